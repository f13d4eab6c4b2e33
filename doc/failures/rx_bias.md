# rx_bias design failures

Figures in these notes come from the schematic, run with `signoff sim signoff/nisrx.toml` on the block testbench `benches/blocks/bias_tb.spice` at tt, unless a note names another bench or corner.

## Cascode bias too low

A 1/4 diode for the cascode gate put that node at 0.11 V, which pushed the nfet that feeds it into triode and left the branch below its 5 uA. A 1/2 diode gives 0.3 V, leaves 0.3 V across the mirror devices, and holds each output within 0.03 % from 0.3 to 1.0 V at every corner.
