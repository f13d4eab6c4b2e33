# Calibration weight of rx_integrator

A calibration step raises the integrator's gain eightfold so that the comparator sees the baseline left at each trial code. The search is only right if a cancellation code weighs the same against the Tx baseline in a step as in the frames that follow. Figures in this note come from the schematic, run with `signoff sim signoff/nisrx.toml` at the corner named, on the bench `integrator_weight` unless another bench is named. That bench drives a frame integrator and a calibration integrator with two equal charges through one source network: 100 fF at the pin through a 150 ns rail ramp, like the cancellation array, and 100 fF of Cm at the far end of the 3 kΩ, 1 nF line. `weight_error_pct` is the largest difference between the fast-to-slow output ratio in calibration and in a frame over the eight half periods of a step, and `weight_step_pct` the signed difference at the end of the step.

## Lead branch that did not scale with Rint

Calibration used to short seven of the eight Rint units and switch a copy of the lead branch (85 kΩ and 0.7 pF, with seven times each lead step) beside the normal one. The tap switch's resistance and the copy's own values scaled the input resistance by 7.42 and the lead admittance by 6.08 at tt (7.36 and 5.70 at slow_cold, model bench). The cancellation charge enters at the pin and reaches the integrator ahead of the far-end Tx charge, and the lead weighs the two differently, so the error grew with the lead setting: `weight_error_pct` was 0.16 to 1.02 % at tt, 0.37 to 1.90 % at slow_cold and 0.58 to 0.75 % at fast_hot over lead settings 0 to 7. The tap switch also made it depend on amplitude: with 300 fF in place of 100 fF it read 6.2 % at slow_cold and lead 2, against 0.37 %.

Calibration now leaves Rint, the lead branch and the chopper as they are and divides Cint by eight. Each Cint is eight MIM units of 11.03 µm: one (Cia, Cib) always in place and seven (Cia7, Cib7) behind a transmission gate that is open while cal is high. Area and perimeter of the two parts are exactly 1 : 7 at every corner. The eight units give 2.0047 pF at tt against 2.0053 pF of the former 31.5 µm plate, and their larger perimeter puts them about 0.9 % above it at slow_cold and 1.1 % below at fast_hot. The gate is closed whenever cal is low, so every frame's reset and offset sampling clear all eight units, and it sits on the driven side, where its resistance and junctions load only the output. The block testbench's frame output moved by 0.17 % at tt (122.44 to 122.65 mV), the junctions of the removed branch on xa.

## Reference kick on leaving calibration

The first cut held the open plate on the summing node during calibration. Cia7 then left calibration empty, while a reset parks it at vcm − vmid, so the first frame's reset drew about 0.5 pC per side from the vcm and vmid dividers, and the window started with vcm 23 mV and vmid 12 mV high. The references settled during the frame, and the mismatch of sample 3 of `calibration` at tt turned that into a differential shift: 11.2 fF of residual, 9 fF of it against a fresh frame at the same code. Holding the plate on vmid throughout calibration removed the kick but put 1.75 pF on each summing node, which slowed the calibration loop to 4 MHz and took the block testbench's `lead_scaling_pct` to −4.0 %. The plate is now parked on vmid only while rst is high in calibration, through the NAND of cal and rst, and floats on Cia7 within millivolts of vmid while a step integrates. No edge of cal then moves charge, and the summing nodes carry nearly the same load in both modes. The `calibration` bench at tt now reads 1.39, 1.38 and 2.10 fF in its three samples, where the former design read 1.36, 3.29 and 1.88 fF.

## Amplifier gain

With the input network the same in both modes, they differ only at the output, which moves eight times as far in calibration for the same charge. The amplifier leaves the output over its DC gain (2108 at tt, 1501 at fast_hot, model bench `int_gain`) on the summing node, and that leaks through Rint eight times faster against a step's own output. The pin charge overshoots its net value about five times before the line takes it back, so its output dwells longer than that of the far-end charge, and the two leak by different amounts. `weight_error_pct` is now 0.23 to 0.36 % at tt, 0.21 to 0.75 % at slow_cold and 0.63 to 0.72 % at fast_hot. A copy of the netlist whose amplifier had four times the differential gain (voltage-controlled sources at the loop probes) read 0.10 to 0.28 % at slow_cold and fast_hot with leads 0 and 7, where the design reads 0.25 to 0.75 %. Halving the Miller capacitors, which doubles the bandwidth at the same DC gain, left fast_hot at 0.79 and 0.83 %. A lower figure therefore needs more DC gain in the integrator's amplifier.
