# rx_integrator design failures

Figures in these notes come from the schematic, run with `signoff sim signoff/nisrx.toml` on the block testbench `benches/blocks/integrator_tb.spice` at tt, unless a note names another bench or corner.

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

## Panel tail counted in the wrong chopper phase

The settling row missed (5.62 % at tt and 6.37 % at slow_cold), because the panel line's first mode, with a time constant of about 316 ns, was still decaying at the next chopper edge. The chopper now sits behind Rint and steers the current into one summing node or the other, and a branch of Cla in series with Rla, in parallel with Rint and ahead of the chopper, gives a zero at (Rint + Rla) Cla and a pole at Rla Cla. With 0.1 pF and 600 kΩ (zero at 101 ns, pole at 60 ns) the error is 2.16 % at tt, 2.66 % at slow_cold and 1.44 % at fast_hot, against 3.37 %, 4.32 % and 2.32 % without the branch and with the other leaves as they stood. The charge at 100 kHz falls by 0.16 %, because the branch also moves forward the part of the pulse that arrives before the delayed chopper edge.

## Zero branch sized for settling alone

The first branch, 0.33 pF with 45 kΩ (zero at 150 ns, pole at 15 ns), brought the settling error down to 0.14 % at tt, 0.17 % at slow_cold and 0.36 % at fast_hot. It also raised the input-referred noise to about 25.6 µV at 27 °C, because the buffer's output noise is flat up to about 10 MHz and the branch samples it onto the summing nodes at every chopper edge. The capacitor was cut to 0.1 pF and the pole moved to 60 ns, which adds about 1 µV. Note that the noise bench loads the buffer with plain resistors in its ahead run, so these figures come from its ahead spectrum weighted by the branch's transfer.

## Input steps at the chopper edges in the block bench

The block bench drove a square wave that flipped exactly at each chopper edge. With a capacitor ahead of the chopper, the charge of a step that coincides with an edge lands in either phase, so the input is now one trapezoid per phase that returns to vcm 300 ns before each edge. A 100 ns gap was too short for the 60 ns pole, which still carried charge across the edge and read the gain 1.1 % high.

## Lead lost in calibration

With Rint cut to one unit in calibration, the same 600 kΩ and 0.1 pF branch gave a zero at 65 ns against its pole at 60 ns, so calibration weighted the slow baseline charge about 3 to 4 % less against the fast cancellation pulse than a normal frame did. The codes came out about 0.8 LSB low in magnitude (21 and −21 for ±100 fF at tt, where 22 and −22 are right). A second branch per side of 84.9 kΩ and 0.7 pF, with a transmission gate on the xa side closed by cal, now makes the calibration admittance eight times the normal one. The block bench's late-input check (lead_scaling_pct) reads −0.07 % at tt against −9.9 % without it, and the calibration bench gives codes 22, −22 and 13 at tt in two of its three mismatch samples. The copy never scaled exactly as Rint did, and it has since been removed: calibration now keeps the input network and cuts Cint to one eighth (see the note Calibration weight of rx_integrator).

## Phase margin in offset sampling

In offset sampling the output drives COFF in series with Cint, about 1.4 pF, and the differential margin read by `integrator_loop` was 52° at fast_hot with Rza and Rzb at 5 kΩ. At 10 kΩ the zero sits near the output pole under that load and the margin is 66° at fast_hot. At 12 kΩ and above the zero falls below the crossover in the lightly loaded integrating state, whose crossover then moves past 100 MHz with 49° at slow_cold. Output devices M4a and M4b of 16/0.5 µm halved the gate capacitance at da and gave more margin, but the shorter length lowered the output stage gain and doubled the gain error and the swing nonlinearity, so they were not kept.

## Integrating state defined by leakage

With os open, ga and gb have no dc path, so the operating point of the integrating state puts them where the junction and switch leakage balance. At fast_hot with 1.62 V that was 381 mV below the sampled level, which starved the input pair (Mt 43 mV inside triode) and read 34° for the common-mode loop. `integrator_loop` now sets the dc of the loop probes so that the gates sit at the level sampled in offset sampling, as COFF holds them through a frame, and the common-mode margin there is 64°.

## Lead matched to one line

The single 100 fF lead branch equalised exactly the bench's line. A review run found the settling figure at 5.0 % with the line's section resistance 3 % above nominal, 7.0 % at 1.1 times and 14 % at 1.3 times (tt, delay 3), while the 100 kHz charge did not move, and the far end sat at 4.1 % on the nominal line. The lead capacitor is now set by the host for each Tx line, as the chopper delay is: `lead1` and `lead0` add 100 fF and 200 fF beside Cla through transmission gates on the xa side, so the lead runs from 100 to 400 fF with the same 600 kΩ. The calibration branch got seven times each step (700 fF and 1.4 pF), switched by the NAND of cal with the lead bit. Since calibration cuts Cint instead, the lead setting acts alike in both modes. On the nominal line at tt (`signoff sim signoff/nisrx.toml settling --corner tt --at lead=0,1,2,3`, schematic before the core was drawn) the four settings gave 4.1, 2.2, -0.9 and -4.7 %. Setting 1 is the far-end setting of the testbenches and gives 2.2 % at tt, 1.5 % at slow_cold and 1.6 % at fast_hot. Each setting covers a band of line time constants, which the README gives from `make sweep-line`.
