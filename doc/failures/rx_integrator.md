# rx_integrator design failures

## Input stored on the offset capacitors

With the input path closed during offset sampling, the input current flowed through the 20 kΩ switch that holds the summing nodes at vcm. That left 0.5 mV of signal across COFF, which the next integration then subtracted, and the gain came out 6 % low. The input path is now open whenever rst, os or hold is high, through a NAND of the inverted lines.

## All-low latch in offset sampling at slow_cold

While os is high the amplifier inputs follow its outputs, so a state with both outputs near 0 V, the nfet pair and its tail off and the first-stage outputs pulled high by the loads is stable. The operating point landed there at slow_cold. A 0.3 µA pull-down (M2a, M2b) on each first-stage output removes that state, because a starved pair now lets the output stage turn on.

## Gain error from the amplifier bandwidth

For a constant input the summing node lags by the output slope divided by the unity-gain frequency. With 1 pF of Miller capacitance this was 1 % of the signal in normal operation and eight times that in calibration. Halving the Miller capacitor to 0.5 pF leaves −1.4 % at tt, and about 0.4 % of it comes from the chopper and input switches.

## Load margin at fast_hot

The first-stage loads at 2/2 µm ran at a saturation voltage of 0.39 V and kept only 39 mV of margin at fast_hot. At 4/2 µm the worst margin is 127 mV.

## Frozen noise read on one plate of COFF

The noise bench took the frozen error as the noise of v(ga, gb), which gave 0.29 mV rms and looked like the amplifier's noise bandwidth. Most of that noise is common to both plates of COFF, because the 20 kΩ switch lets sa follow ga above a few MHz, and it changes no charge on COFF. The error that stays for the window is the voltage across COFF, v(ga) − v(sa) per side, which is 63 µV rms differential at tt and refers to 10.4 µV at the electrode. A switched 3.5 pF Miller capacitor with a strong sa switch, with and without a switched 5 pF load on ga, lowered v(ga, gb) to 0.15 to 0.18 mV but raised the noise across COFF to 85 to 95 µV, so the circuit was left unchanged.
