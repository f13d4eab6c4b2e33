Calibration, attempt 3
======================

Design
   While calibrating, a second lead branch of seven times the admittance (85 kOhm with 0.7 pF) is switched in beside Rint/8, so the integrator's input has the same zero and pole in both modes.

Run
   ``signoff sim signoff/nisrx.toml calibration --corner tt`` and the whole ``signoff run signoff/nisrx.toml``, schematic.

Result
   At tt, samples 1 and 3 ended on the right codes with residuals within 1.1 fF. Sample 2 missed by one code for every baseline, with all three residuals shifted the same way (3.8 to 6.1 fF). In the whole run the worst was 7.1 fF at fast_hot sample 2.

Reading
   The shift that is common to all baselines of one sample is an offset of the calibration path itself, most likely charge from the chopper switches, which now sit on the summing nodes and act at every chopper edge, plus the integrator's residual offset after offset sampling. Both integrate eight times faster with Rint at one eighth, while the measuring frames cancel them against the no-touch frame. Still open.
