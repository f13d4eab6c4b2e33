Settling, attempt 2
===================

Design
   A lead branch beside each integrator input resistor, ahead of the chopper: 600 kOhm in series with 0.1 pF across Rint (410 kOhm), which puts a zero at 101 ns and its pole at 60 ns. The chopper now sits behind Rint and steers the current into one summing node or the other, so the branch sees the unchopped buffer output. At each chopper edge the branch adds charge in proportion to the buffer output, which makes up for the line's tail that would otherwise cross into the next phase. The chopper delay stays at three clk cycles.

Run
   ``signoff sim signoff/nisrx.toml settling --corner tt`` and the same at ``slow_cold`` and ``fast_hot``, schematic, with the charge amplifier and buffer of the same working tree.

Result
   ``error_pct`` 2.16 % at tt, 2.66 % at slow_cold and 1.44 % at fast_hot, against 3.37, 4.32 and 2.32 % for the same tree without the branch. ``q400_fc`` rose to 6.76 fC at tt while ``q100_fc`` fell by 0.16 % (6.922 to 6.911 fC), so the ratio improved through the 400 kHz charge.

Reading
   A larger branch (0.33 pF with 45 kOhm, the 150 ns zero with a 15 ns pole) brought the loss near zero but raised the noise estimate to about 26 uV, because the branch samples the buffer's wideband output noise at every chopper edge. The branch chosen keeps the noise estimate near 19 uV at 27 C. The noise bench loads the buffer with the same input network, so its figure includes the branch.
