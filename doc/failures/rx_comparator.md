# rx_comparator design failures

Figures in these notes come from the schematic, run with `signoff sim signoff/nisrx.toml` on the block testbench `benches/blocks/comparator_tb.spice` at tt, unless a note names another bench or corner.

## Hysteresis from the SR latch

The first cut drove a NAND SR latch straight from the StrongARM outputs. The gate capacitance of each NAND input depended on the latch state, so the output that had lost the previous decision carried more load and the comparator repeated its last answer for inputs up to several millivolts. An inverter on each output now buffers the NOR SR latch, and both outputs see the same load while they resolve.

## Latch devices dominated the offset

With a 12/4 input pair and 2/0.5 cross-coupled nfets, three mismatch samples gave offsets near 1.2 mV. Gate-shift sensitivities showed the latch nfets reached the input at 0.31 of their own mismatch, because the long input pair had little gain before they turned on. A 48/1 pair of the same area with 8/1 latch nfets brings that factor to 0.11, and the reset devices on the pair's drains went to 0.3 um for the same reason.

## Bench pitfalls

A `>` inside a `let` line of the control block is taken as output redirection, so comparisons must use `gt` and `lt`. Vectors belong to the plot of the last analysis, so the bisection bounds are kept in shell variables across the repeated transients.
