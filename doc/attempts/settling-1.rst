Settling, attempt 1
===================

Design
   First-cut chain: charge amplifier with Rfb 200 kOhm and Cfb 200 fF (40 ns), buffer of gain 10 with about 11 MHz of closed-loop bandwidth, integrator with Rint 410 kOhm and Cint 2 pF. The chopper follows each Tx edge by three clk cycles (117 ns), the delay chosen for the largest 400 kHz signal on the slowest path, and the same absolute delay at both rates.

Run
   ``signoff sim signoff/nisrx.toml settling --corner tt``, schematic, typical corner. One 8-period frame after a warm-up and a reset period at each rate, with a touch of 0 and 300 fF.

Result
   ``q400_fc`` 6.62 fC, ``q100_fc`` 7.01 fC, ``error_pct`` 5.62 % against at most 5 %.

Reading
   The loss is the line's first mode (about 0.3 us) still decaying when the next chopper edge arrives, plus the chain's own poles. It is lower than the 6.3 % the plan computed for this chain. A zero of about 150 ns ahead of the chopper is the next attempt (second review, case S1); in the buffer it needs a feedback factor near 0.01 at high frequency, which this buffer's bandwidth does not allow, so the zero must be placed elsewhere in the chain.

Not an attempt
   With the chopper at four cycles (156 ns) the same bench gave 4.79 %, but ``q100_fc`` fell from 7.01 to 6.96 fC while ``q400_fc`` stayed at 6.62 fC. The ratio improved only because the 100 kHz charge was lowered, so that delay is not used and the run does not count as an attempt.
