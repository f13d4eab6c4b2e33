Settling, attempt 2
===================

Design
   A lead branch beside each integrator input resistor, ahead of the chopper: 600 kOhm in series with 0.1 pF across Rint (410 kOhm), which puts a zero at 101 ns and its pole at 60 ns. The chopper now sits behind Rint and steers the current into one summing node or the other, so the branch sees the unchopped buffer output. At each chopper edge the branch adds charge in proportion to the buffer output, which makes up for the line's tail that would otherwise cross into the next phase. While calibrating, a second branch of seven times the admittance is switched in beside Rint/8, so the lead acts the same in both modes. The chopper delay stays at three clk cycles.

Run
   ``signoff sim signoff/nisrx.toml settling`` at tt, slow_cold and fast_hot, schematic, with the buffer's offset servo at its final corner near 400 Hz.

Result
   ``error_pct`` 4.09 % at tt, 4.43 % at slow_cold and 2.85 % at fast_hot. At tt ``q400_fc`` is 6.69 fC and ``q100_fc`` 6.97 fC.

Reading
   The branch alone moved the error by about 1.2 % at tt and lowered the 100 kHz charge by 0.16 %. A larger branch (0.33 pF with 45 kOhm, the 150 ns zero with a 15 ns pole) brought the loss near zero but raised the noise estimate to about 26 uV, because the branch samples the buffer's wideband output noise at every chopper edge, so the smaller branch was kept. An earlier servo corner near 4 kHz gave 0.27 % only by lowering the 100 kHz charge by 3.8 %; that figure is not claimed, and the corner was moved (see the buffer's failure notes). The servo at 400 Hz still lowers the 100 kHz charge by about 0.5 %.
