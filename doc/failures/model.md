# Channel model failures

Figures in these notes come from the model bench, `signoff sim signoff/nisrx.toml model --corner tt` (leaves as schematics, rx_frontend extracted).

## Charge gain read at the wrong frequency

The first run put the model 4.2 % above the transistors. The charge amplifier's low-frequency gain was divided by the requested 30 kHz, while the .ac grid's nearest point lay at 31.6 kHz, so `Cin Rfb` came out 5.4 % high. The fit now uses the frequency of the point it reads (10 kHz, on the grid), and the same run gives -1.1 %.

## Carriage return in Icarus

Icarus reads the string literal `"\r"` as the letter r, so the parameter reader split `tx_r` into `tx_` and stopped on an unknown name, while Verilator read the file. The reader now compares bytes and ends a word at any control character or space.

## Operating point at slow_cold

The block run of the charge amplifier and buffer reached its slow_cold operating point only through source stepping, after gmin stepping warned that it failed. The bench took the warnings for a failed simulation. It now passes those two warnings and still fails on an error, a failed measure or a missing figure.

## Settling error against the transistors

The settling record put the model's 400 kHz error at 4.0 % at tt, while the settling bench (`signoff sim signoff/nisrx.toml settling --corner tt`, leaves as schematics, rx_frontend extracted) gave 2.1 %. The model read 1.0 % low at 400 kHz (7.03 against 7.10 fC per period) and 1.0 % high at 100 kHz (7.32 against 7.25 fC). The settling bench's own charge across Cin settles alike in both (6.1 % in the transistors, 5.7 % in the model), so the line, the pin and the definition of the figure were ruled out.

A copy of the settling deck that saved the buffer output and the integrator's internal nodes split the rest. The model's integrator equations fed with the transistor buffer's own output came within 0.4 % of the transistor output at 400 kHz but 1.2 % above it at 100 kHz. The node between rint and the chopper followed the output by 1/2100 of it through the frame, the amplifier's finite DC gain, which the model had left out. Cint therefore leaks through rint with a time constant of about 1.8 ms. That costs 2.3 % of an 80 us frame at 100 kHz and 0.6 % of a 20 us frame at 400 kHz, and accounts for 1.7 of the 1.9 points between the two figures. The transistors' smaller settling error comes partly from this droop of the 100 kHz reference and not from faster settling.

The model now carries `int_gain`, read by the model bench from the lead 0 step of the integrator as the output ramp over the movement of that node (2107 at tt, 2294 at slow_cold, 1501 at fast_hot). The same probe showed that the lead branch discharges through rint whenever the input switches are open, while the model had held its voltage, so the model discharges it as well. The remaining 0.3 points lie in the buffer output's shape around the chopper edges and were not followed further. The lead branch's extraction includes about 30 fF of parasitic capacitance to ground at lead 0 (133 fF measured against about 100 fF drawn), which moves the model's figure the wrong way and is not the cause.

With both changes `make model-settling` gives 2.4 % at tt (2.0 % at slow_cold, 1.7 % at fast_hot) against the 2.1 % of the tt settling bench. The model bench's `gain_error_pct` rose from 1.1 to 1.6 % at tt (1.7 to 2.2 % at slow_cold, 0.4 to 1.4 % at fast_hot), because at either rate the transistor integrator delivers about 1 % more than the model's equations on the same buffer output, which the leak no longer hides. That common part is still open.

## Gain below the transistors at every corner

The model bench put the model 1.68 % below the transistors at tt, 2.20 % at slow_cold and 1.47 % at fast_hot, so a slip that lowered the transistor gain by up to 5 % passed the 3 % row while one that raised it by 0.9 % failed. A copy of the tt frame that saved the pins, the amplifier outputs and the integrator's nodes, set beside the model stage by stage, showed three causes, the integrator's part left open above among them. The backward-Euler sub-steps moved the line's charge onto the pin too early. Cint and the lead branch were read from the integrator's input current, which includes charge that stays on the input network's capacitance to ground. The amplifier fits were set by their top points, 5 to 20 MHz, above the frame's band. The model now takes trapezoidal sub-steps, reads Cint and the lead branch from the voltage across Cint and fits the amplifiers from 300 kHz to 3 MHz. The bench gives +0.19 % at tt, -0.07 % at slow_cold and +0.26 % at fast_hot (model over transistors), with each step in the Channel model document, section Model bench.

## Comparator offset that followed the time step

The parts bench's first comparator search ran at ngspice's default trtol of 7 (the deck has no XSPICE devices, so the configuration's xtrtol does not apply). For mismatch sample 13 at fast_hot (`signoff sim signoff/nisrx.toml parts --corner fast_hot --samples 32`, leaves as schematics) the trip point came out at 4.03 mV with a largest time step of 2 ns, 3.70 mV at 1 ns, 2.21 mV at 0.2 ns and 2.36 mV at 0.1 ns. The regeneration of the latch took too few steps and set the decision. At tt the same sample moved by 20 uV only. With trtol 1 the search gives 2.151 mV at 2 ns, 1 ns and 0.2 ns alike, and at trtol 0.3 with 2 ns as well, so the search now sets trtol 1 for its own runs and keeps the 2 ns step, about 40 s for twelve steps. The cancellation runs stay at the nominal bench's settings. The 96 parts of that first run gave a comparator spread of 1.37 mV rms at fast_hot against 0.71 mV at tt, and were run again.
