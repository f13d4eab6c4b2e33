# Channel integration failures

Figures in these notes come from the schematic, run with `signoff sim signoff/nisrx.toml BENCH --corner tt` on the bench each note names.

## Controller vectors reversed

The first channel run integrated 16 periods for a 32-period setting. d_cosim hands a vector to the Verilator model from its most significant bit, so the first node of the input list is the top bit of `din`. The wrapper now maps each element explicitly, and the netlist lists every multi-bit field least significant bit first.

## Library named `.so`

`ngspice vlnggen` names its library after the last `.v` source, so SystemVerilog sources gave a hidden file called `.so`. The Makefile checks for that file and renames it to `build/cosim/rx_controller.so`.

## Results lost between runs

A `meas` result belongs to the plot of its transient, and the next `tran` makes a new current plot, so a later `let` could not see the first run's figure. Every bench now creates its result vectors before the first run, in the constant plot, and copies each measure into them.

## Differential measure

`meas ... find v(out_p,out_n)` is not accepted by ngspice. The benches measure `v(out_p) - v(out_n)` through a `let` vector.

## Noise gain below the band

The first noise estimate referred the output to the electrode with the chain's gain at 10 to 100 Hz, where the 1 MOhm pin bias against the line's 1 nF takes most of the signal, and came out five times too high. The gain is now read between 10 and 100 kHz, where the chain differentiates.

## Frozen noise read on one plate

The noise bench first took the error frozen at the end of offset sampling as the noise of the amplifier-side plates of COFF against ground, which gave 49 uV at the electrode. Above a few MHz the summing node follows that plate through its switch, so most of that noise is common to both plates and leaves no charge on COFF. The bench now takes the voltage across COFF plus the share of the amplifier-side node's own capacitance (0.07 of COFF), which is the charge that stays on the isolated node. The frozen part is 11.7 uV at 27 C.

## Controller lines lost after a simulator reset

In decks that run several transients, the integrator started some runs without its reset and offset sampling, so the first calibration step began near clipping. The d_cosim shim keeps the last value it sent for each output in a static table that outlives `reset`, and sends an output only when it differs from that value, while the event nodes start every run low. A line that reset high and had ended the previous run high (`int_rst`, `int_os`, `int_hold`) therefore stayed low until it next changed. The wrapper now sends those three lines inverted, so every output is low in reset, and the netlist inverts them back with XSPICE inverters.

## Comparison inside a vector expression

In the ngspice control language a `>` inside `let` is read as an output redirection, so `let sign = 2 * (v(chop) > 0.5) - 1` wrote a file and left no vector, and the later measure failed. The benches use the `gt` operator.

## Calibration residual counted the channel's offset twice

The calibration bench took its residual as the output after calibration less the output of a no-touch frame at code 0, both through the gain of the +100 fF frame, so the residual before calibration read exactly 100 fF by construction. Calibration cancels the channel's own offset together with the baseline, because the integrator's residual offset after offset sampling integrates the same way in a calibration step as in a frame, and subtracting the no-touch frame then put that offset back into the figure. With the default lead at fast_hot and three mismatch samples (`calibration` bench, schematic) the channel's offset ranged from -4.4 to +0.6 fF, the old figure reached 6.2 fF, and the output after calibration stayed within 2.8 fF. The bench now takes the gain from the frames at +100 and -100 fF and reads every residual, before and after calibration, as the frame's output at that gain with the offset left in. It also prints the offset alone (`offset_ff`).

## Controller out of step with the analog time

To shorten CI, the channel decks' max step was raised from 10 ns to 50 ns (hand-made copies of the linearity deck at tt, 100 fF, 87 us). The output moved by 0.4 % and `valid` rose 31 clk cycles early. The controller then ran in d_cosim, which runs the Verilator model only on accepted analog steps and cannot step it back. When an output came more than its 1 ns delay behind the analog time, the model cut the step and dropped the clk edges queued after that output, or ran them twice. Even at the 10 ns step every run printed about 100 "XSPICE time is behind vtime" warnings, though `valid` rose on the right clk cycle. A d_cosim delay above the max step made every output direct, but that path lost whole pairs of `tx` and `chop` edges in the near-tx deck, and at 110 ns it kept `int_rst` high in a deck's second transient.

Fix: the channel decks now simulate the controller as its Yosys netlist in XSPICE gates (`make xspice`, `tools/xspice_controller.py`). ngspice steps that event-driven simulation back together with the analog one. With a 100 ns max step, `valid` rises at 85.33403 us, the same clk cycle as under d_cosim at 10 ns, and the 100 fF output is within 0.01 % of a run at a 5 ns max step and reltol 1e-4. The wrapper that sent the reset-high lines inverted (see "Controller lines lost after a simulator reset") is gone with d_cosim, because each `reset` rebuilds the gates.

## Calibration step misjudged at trtol 7

With the gates, xtrtol 7 (ngspice's default trtol outside XSPICE circuits) kept frames within 0.01 % of a fine reference, but the crossed calibration row run at tt and 1.98 V (`signoff sim signoff/nisrx.toml calibration --corner tt --samples 2`) kept code -15 for a -100 fF baseline and read 22 fF. The sign step, which integrates through Rint/8, came out 8 to 16 % short at any max step, and later decisions went the wrong way. At xtrtol 3 every strobe's integrator voltage lies within 0.2 mV of a run at trtol 1 and a 10 ns step, and the search keeps -19. The decks run at xtrtol 3 (`doc/sim_accuracy.rst`).

## Clock input without a bridge

At slow_cold the channel did nothing with a clock that swings the supply. `rx_channel` passed every controller input through the half-supply bridge `rx_channel_in` except `clk`, which went straight into the XSPICE gates, so ngspice put its own bridge on that net with a threshold at half of its `vcc` parameter, 1.65 V unless a deck sets it. A 1.62 V clock never crosses it, and at 1.8 V it crosses only in the last tenth of each edge. The benches had not shown it, because `benches/stimulus.spice` fed the clock as an XSPICE digital net. With `clk` from a pulse source swinging 0 V to vdd with 1 ns edges through 50 Ohm, `signoff sim signoff/nisrx.toml channel --corner slow_cold` found no `valid` pulse in either 87 us transient (commit fa86e52).

Fix: `rx_channel` takes `clk` through `rx_channel_in` like every other input, into `rx_channel_digital_clock`, the channel as it stood. The channel bench feeds `rx_channel` from that pulse source at every corner. `signoff sim signoff/nisrx.toml channel` (rx_frontend extracted, the other leaves as schematics) then read 549.98 mV at slow_cold and 544.56 mV at tt, where the bench with the digital clock had read 550.25 and 544.77 mV. The other channel decks still feed a digital clock, into `rx_channel_digital_clock` (`doc/sim_accuracy.rst`, Master clock).
