Calibration, attempt 2
======================

Design
   An offset servo in the buffer takes the chain offset at the chopper to about 1 mV sigma. The integrator gained a lead branch beside Rint for the settling row. The controller's lines that reset high now reach the integrator in every transient of a bench (doc/failures/channel.md).

Run
   ``signoff sim signoff/nisrx.toml calibration --corner tt``, three fixed-seed mismatch samples, schematic.

Result
   Every sign step chose the right line and the step peaks stayed below 200 mV, but ``residual_ff`` was 3.5 to 8.1 fF. The codes were about 0.8 LSB too low in magnitude for every baseline (21 and -21 where 22 and -22 were right), with residuals of +3.6 and -3.6 fF as mirror images.

Reading
   With Rint at one eighth the lead branch's zero moved onto its pole, so the slow Tx charge weighed 3 to 4 % less against the fast cancellation charge in calibration than in the measuring frames.
