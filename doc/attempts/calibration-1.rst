Calibration, attempt 1
======================

Design
   First-cut chain. The buffer multiplied the charge amplifier's offset by 10 and its own by 11, about 25 mV sigma at the chopper. Calibration integrates four Tx periods per step with Rint at one eighth and decides with one vote.

Run
   ``signoff run signoff/nisrx.toml``, calibration bench at tt, slow_cold and fast_hot with three fixed-seed mismatch samples each, schematic.

Result
   ``residual_ff`` from 1.3 to 100 fF, five of nine samples above 6 fF. In those samples the sign step at -100 fF chose the wrong line and the search ended at code 0.

Reading
   The chopped offset ramped the integrator by about 12 times its value in each half period, up to 1.7 V differential, and the integrator clipped, so the ramps no longer cancelled over whole periods. Review finding 3 in doc/design_review.rst.
