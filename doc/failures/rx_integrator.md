# rx_integrator design failures

## Input stored on the offset capacitors

With the input path closed during offset sampling, the input current flowed through the 20 kΩ switch that holds the summing nodes at vcm. That left 0.5 mV of signal across COFF, which the next integration then subtracted, and the gain came out 6 % low. The input path is now open whenever rst, os or hold is high, through a NAND of the inverted lines.

## All-low latch in offset sampling at slow_cold

While os is high the amplifier inputs follow its outputs, so a state with both outputs near 0 V, the nfet pair and its tail off and the first-stage outputs pulled high by the loads is stable. The operating point landed there at slow_cold. A 0.3 µA pull-down (M2a, M2b) on each first-stage output removes that state, because a starved pair now lets the output stage turn on.

## Gain error from the amplifier bandwidth

For a constant input the summing node lags by the output slope divided by the unity-gain frequency. With 1 pF of Miller capacitance this was 1 % of the signal in normal operation and eight times that in calibration. Halving the Miller capacitor to 0.5 pF leaves −1.4 % at tt, and about 0.4 % of it comes from the chopper and input switches.

## Load margin at fast_hot

The first-stage loads at 2/2 µm ran at a saturation voltage of 0.39 V and kept only 39 mV of margin at fast_hot. At 4/2 µm the worst margin is 127 mV.
