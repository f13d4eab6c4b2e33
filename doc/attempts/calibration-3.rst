Calibration, attempt 3
======================

Design
   While calibrating, a second lead branch of seven times the admittance (85 kOhm with 0.7 pF) is switched in beside Rint/8, so the integrator's input has the same zero and pole in both modes.

Run
   ``signoff sim signoff/nisrx.toml calibration --corner tt`` and the whole ``signoff run signoff/nisrx.toml``, schematic.

Result
   In the whole run, with the buffer's servo at its final corner and a 7.3 fF unit, the worst residual was 5.7 fF at fast_hot sample 2, against at most 6 fF, so the row is met. At tt, samples 1 and 3 end on the right codes with residuals within 0.5 fF, while sample 2 misses by one code for every baseline, with all its residuals shifted the same way (4.6 to 5.4 fF).

Reading
   The shift that is common to all baselines of one sample is an offset of the calibration path itself, most likely charge from the chopper switches, which now sit on the summing nodes and act at every chopper edge, plus the integrator's residual offset after offset sampling. Both integrate eight times faster with Rint at one eighth, while the measuring frames cancel them against the no-touch frame. The margin to the limit is small in that sample and is the first thing to widen.
