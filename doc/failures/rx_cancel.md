# rx_cancel design failures

Figures in these notes come from the schematic, run with `signoff sim signoff/nisrx.toml` on the block testbench `benches/blocks/cancel_tb.spice` at tt, unless a note names another bench or corner.

## Rail current half of the plan

The pfet source of the rail driver was first drawn as 16 fingers against a two-finger diode, which gives 20 uA instead of 40 uA and doubles the edge. The diode is now a single 2 um finger, so each of the 16 output fingers carries its 2.5 uA.

## Span short with low MIM at 1.62 V

With a 6.5 fF unit the array covered 98 fF of baseline at fast_hot with the supply at 1.62 V (bench `cancel_span`), against the 100 fF that calibration must reach plus the integrator's residual offset. The corners pair low MIM capacitance with 1.98 V, which hid the case. A 7.1 fF unit gave 108 fF there, and 104 fF once the integrator's lead branch changed the weight of the pin charge against the Tx charge. The unit is now 7.3 fF and the half unit 3.65 fF, while the largest step, with high MIM at 1.98 V, stays near 6.4 fF.

## Span lost to the stronger lead

With the far-end lead at 200 fF the integrator weighs the line's late charge more than before, while the cancellation charge, which enters at the pin, gains little, so each unit cancels fewer fF of Cm. In the whole sign-off run with the 7.3 fF unit the span fell to 104.8 fF at fast_hot with 1.62 V, against the project row's 105 fF. The unit is now 1.80 um square (7.6 fF, the kit's MIM being 2 fF per square um over the width plus 0.15 um) and the half unit 1.23 um (3.8 fF). `signoff sim signoff/nisrx.toml cancel_span calibration --corner tt,slow_cold,fast_hot` then gave a span of 109.4 fF at that crossing and a worst calibration residual of 4.4 fF over nine samples, with an LSB of 4.71 fF at tt.
