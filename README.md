# nisrx

nisrx is a differential receive channel for the touch controller of large display panels, built from SKY130 1.8 V devices for a 1.62 to 1.98 V supply and -20 to 85 C. It senses the difference between two adjacent Rx lines of a mutual-capacitance panel at a 400 kHz Tx drive. Each Rx pin reaches the channel through a series capacitor, so the panel line floats instead of draining through its own resistance into a virtual ground, and the charge of a Tx edge arrives on the slowest Tx-to-Rx path within the line's diffusion time.

```
 rx_a ──┬─[Cin]─┐  ┌──Rfb‖Cfb──┐                          ┌─Cint─┐ (/8 cal)
        │       ├──┤ rx_frontend ├── rx_buffer ── chopper ─ Rint ─┤ amp  ├──┬── out_p/out_n
 rx_b ──┼─[Cin]─┘  └──Rfb‖Cfb──┘     (gain 10)                COFF  │
        │                                                           └── rx_comparator ── controller
 rx_cancel at each pin (5 bits + half unit, slewed rail) ◄──── code, phases ────────┘   (SystemVerilog)
```

A fully differential folded-cascode charge amplifier (`rx_frontend`) turns the difference current into a voltage pulse, a resistive-gain buffer (`rx_buffer`) scales it, and a chopped integrator (`rx_integrator`) demodulates it against the Tx phase and accumulates it over 8 to 64 Tx periods. A 5-bit MIM array at each pin (`rx_cancel`) removes the baseline difference between the lines, and a SystemVerilog controller finds its code at power-up from a StrongARM comparator (`rx_comparator`). `rx_bias` makes every bias current and the VDD/3 and VDD/2 references from a 5 uA input.

## Results

Figures from the whole `make check` run of `.ci/run` in a fresh clone of commit 2faeed0 (both configurations), kept in `doc/records/signoff_values.csv`. rx_frontend is simulated from signoff's extraction of its layout (capacitance only) with each group of parallel fingers merged into one instance (`make merged`), the other leaves are schematics with estimated wire loads, and the controller runs as its Yosys netlist in XSPICE gates, with a 100 ns max step at xtrtol 3 (`doc/sim_accuracy.rst`). The channel bench drives `clk` from a pulse source swinging 0 V to vdd with 1 ns edges through 50 Ohm, and the other channel benches feed the clock as a digital net past its input bridge. The corners are tt (1.8 V, 27 C), slow_cold (ss, 1.62 V, -20 C, high R and C) and fast_hot (ff, 1.98 V, 85 C, low R and C). Rows with mismatch use three fixed-seed samples at each corner. Every bench runs the far-end Tx line setting (delay 3, lead 2), except the near line of `near_tx`, which runs with no delay.

| Row | Limit | Worst figure | Where | Source |
|---|---|---|---|---|
| Output for a 300 fF touch, 32 periods at 400 kHz | 400 to 800 mV | 529 mV (545 mV at tt) | fast_hot | extracted core, bench `channel` |
| Charge at 400 kHz against 100 kHz | at most 5 % | 2.14 % | tt | extracted core, bench `settling` |
| Linearity, 0 to 300 fF | at most 2 % | 0.0045 % | tt | extracted core, bench `linearity` |
| Input-referred noise, 32 periods | at most 30 uV rms | 23.5 uV (20.3 at 27 C, 17.9 at -20 C) | tt, 85 C | extracted core, bench `noise`, .noise estimate |
| Supply power of the channel | at most 1.6 mW | 1.04 mW (analog blocks 0.94, controller 0.10) | tt | extracted core and the other leaves as schematics with the controller as XSPICE gates, and the controller as kit standard cells at transistor level over one Tx period, bench `power` |
| Shift by a 1 V display pulse | at most 10 % | 0.29 % | slow_cold, sample 3 | extracted core, bench `display` |
| Residual after calibration, one vote | at most 6 fF | 2.26 fF | slow_cold, sample 2 | extracted core, bench `calibration` |
| Charge amplifier, differential phase margin | at least 60 deg | 109 deg | slow_cold | extracted core, bench `ca_loop` |
| Charge amplifier, CMFB phase margin | at least 45 deg | 56.7 deg | fast_hot | extracted core, bench `ca_loop` |
| Buffer, differential phase margin | at least 60 deg | 64.7 deg | fast_hot | extracted core as source, bench `buffer_loop` |
| Buffer, CMFB phase margin | at least 45 deg | 79.7 deg | fast_hot | bench `buffer_loop` |
| Integrator, differential phase margin | at least 60 deg | 67.3 deg | fast_hot | schematic, bench `integrator_loop` |
| Integrator, CMFB phase margin | at least 45 deg | 54.1 deg | fast_hot | schematic, bench `integrator_loop` |
| CMFB output error 20 us after a supply ramp | at most 30 mV | 12.7 mV | fast_hot | extracted core, bench `startup` |
| Drawn core alone, CMFB error after a supply ramp | at most 30 mV | 3.6 mV | slow_cold | extracted core, `signoff/rx_frontend.toml`, bench `frontend_startup` |
| Near Tx line, share of the far-end output | 90 to 110 % | 102 % | tt | extracted core, bench `near_tx` (project row) |
| Cancellation span | at least 105 fF | 109 fF | fast_hot at 1.62 V | extracted core, bench `cancel_span` (project row) |
| Residual after calibration, MIM and supply crossed | at most 6 fF | 1.97 fF | slow_cold at 1.98 V | extracted core, bench `calibration` (project row) |
| Calibration step against a frame, pin charge over far-end charge | at most 1 % | 0.75 % | slow_cold, lead 7 | schematic, bench `integrator_weight` (project row) |
| Model output per fF against the transistors | at most 3 % | 0.19 % (0.12 % at tt) | slow_cold | model against extracted core, bench `model` |
| Model's calibration at `votes` 3 with decision noise, four parts | at most 6 fF | 3.76 fF | fast_hot | model, parts from the extracted core, bench `model` (project row) |
| Drift of the model's parameters from `model/params` | at most 1 | 0 | | model bench (project row) |
| Failures of the controller's bench around the model | 0 | 0 of 83,845 checks | | RTL with the model in Verilator, bench `logic` |
| Unknown controller outputs in reset | 0 | 0 | | RTL in Icarus, bench `reset` |
| Routing and design rule violations | 0 | 0 | | stock sky130hd flow, bench `flow` |
| Worst slack, slow and fast library corners, 5 % derate | at least 0 ns | 0.351 ns slow, 0.138 ns fast (both hold) | | OpenSTA on the routed controller, bench `flow` |

The drawn core is clean in DRC (KLayout and Magic) and matches its schematic in LVS with Netgen, on 58,854 um2. The noise stretch goal of 20 uV is missed at 27 C and 85 C. Two Cm positions along the line miss the settling limit with their best setting (see Tx line settings). They are project rows, listed in `signoff/pending` with three recorded attempts. The same list holds the specification's d_cosim path for the controller, which no row runs now, the digital clock of every channel bench but the channel row's, and a 'tool:' row for the extraction's double count of each MIM capacitor's plates. Both configurations end SIGNOFF PASS in the run that the table quotes, and only SIGNOFF PASS is signed off. Five planted faults are caught in the same run: a Miller capacitor of the wrong unit in the integrator, a Cin unit on the wrong side in the layout (in `signoff/rx_frontend.toml`), the integrator's `lead2` pin on the `lead1` line in the channel netlist (seen only by the model row), the warm-up rate select in the controller and a controller register left out of the reset. The datasheet, `doc/datasheet.md`, gives every figure at every corner from the same run. That CI run took 25 minutes on this machine (`make check` 1498 s), within the 30-minute target, with nothing else running; earlier runs of the same benches varied by several minutes from one run to the next (`doc/cpu.rst`).

Before calibration, the output at code 0 reads the baseline plus the channel's own offset, which ranged from -3.0 to +6.0 fF over the nine samples (`offset_ff`, the midpoint of the frames at +100 and -100 fF), so the +100 fF baseline read 97.0 to 106.0 fF. The residual after calibration is the output at the code found, with that offset left in, because the calibration cancels the offset together with the baseline. The calibration row is judged with one vote per step in a noiseless transient. The noise bench prints the noise of one four-period decision (`decision_ff`): 15.6 fF rms at 27 C (13.9 at -20 C, 17.8 at 85 C). Nearly all of it comes from sources ahead of the chopper, which a calibration step sees as a frame does. A calibration step divides Cint by eight and keeps the input network, so the behind and frozen parts refer to the input as in a frame. One vote therefore leaves many parts above 6 fF in silicon. The search therefore ends with a refinement that averages the codes of 1024 single decisions (`votes` 3, 17.2 ms in all), whose mean carries about 0.6 fF rms of that noise at tt. The model bench calibrates four mismatch parts with that noise at nine baselines at each corner (project row `model_calibration`): worst 3.08, 3.61 and 3.76 fF at tt, slow_cold and fast_hot. The longer record over 32 parts and every baseline (`make model-calibration`) is not made for this design yet and stands in `signoff/pending`.

## Use

Two commands do all the set-up on a fresh machine after a clone:

```
make channel   # builds the netlists, the controller library and the layout, runs the channel at typical
make check     # unit tests and the whole sign-off of both configurations
```

`make channel` prints `out_mv`, the output for a 300 fF touch over 32 periods. `make check` is the command that CI runs (`.ci/run`). It starts `signoff run signoff/nisrx.toml` (the whole channel) and, beside it, the unit tests and then `signoff run signoff/rx_frontend.toml` (the drawn core: DRC, LVS, extraction, its start-up row and its planted layout fault), whose output it prints when the channel's run has ended. Each run ends with its own verdict line. `make test` and `make signoff` run the same parts one after another.

Longer records are make targets outside CI, and each writes a file whose first line names the target. In `doc/sweeps/`, from transistors: `make sweep-line` (settling against the line's resistance for every lead setting), `make sweep-position` (settling along the line) and `make crossed` (each block's testbench at the crossed corners). In `doc/model/`, from the channel model with the controller in Verilator: `make model-linearity`, `make model-calibration`, `make model-display`, `make model-windows` and `make model-settling` (`make model-records` runs them all). `make model-params` renews the model's parameter files from the model bench at the three corners.

`make layout` draws the core, and `make picture` redraws `doc/rx_frontend_layout.png` from it. `make merged` (part of `make all`) runs `signoff extract` on the drawn core and merges its parallel fingers into the netlist that the channel's rows simulate. `make datasheet` writes the datasheet's figure table from the last whole sign-off run's `build/signoff/nisrx/spec/values.csv` (kept in `doc/records/`) and then runs `make plots`, which installs matplotlib if it is missing and draws `doc/plots/` from the committed records. `make reset` and `make flow` run the controller's reset test and flow by hand. `make xspice` (part of `make all`) maps the controller onto the XSPICE gates that the channel decks include, and `make stdcell` onto the kit's cells for the power bench.

## Tx line settings

The host sets two things for each Tx line, as it drives it: the chopper delay after each Tx edge (`delay1`, `delay0`, in clk cycles of 39 ns) and the lead capacitor beside each integrator input resistor (`lead2` to `lead0`, 100 fF plus 50 fF per step, with the same 600 kOhm in series). The lead makes up for the line's charge that is still arriving when the chopper flips. The 400 kHz settling figure therefore relies on the lead matching the line's first mode, whose time constant is R C / pi^2 for the line's total resistance R and capacitance C (0.30 us for the 3 kOhm and 1 nF of the benches). The charge that crosses Cin alone, without the lead, falls 6.1 % short at 400 kHz on that line (`cin_error_pct`).

For a line whose Tx crossings lie at its far end, the settling limit of 5 % holds at tt over these first-mode time constants, from `make sweep-line` (`doc/sweeps/line_resistance.txt`, extracted core, delay 3):

| Lead setting | Lead | Holds for a time constant of |
|---|---|---|
| 0 | 100 fF | up to 0.31 us |
| 1 | 150 fF | up to 0.32 us |
| 2 | 200 fF | up to 0.34 us (the benches' setting) |
| 3 | 250 fF | up to 0.35 us |
| 4 | 300 fF | up to 0.37 us |
| 5 | 350 fF | 0.23 to at least 0.39 us |
| 6 | 400 fF | 0.30 to at least 0.39 us |
| 7 | 450 fF | 0.34 to at least 0.39 us |

Settings 0 to 4 hold down to at least 0.21 us. The sweep covers 0.21 to 0.39 us (0.7 to 1.3 times the nominal line's resistance). At the far end the figure moves by less than 0.7 % between the corners, so the bands narrow by about that much at slow_cold and fast_hot.

A Tx line that crosses the Rx lines nearer the pins needs less delay, because its charge arrives sooner. The table gives the setting for the benches' line with all of Cm at one section (0 is the pin, 10 the far end), from `make sweep-position` (`doc/sweeps/cm_position.txt`, extracted core). The output is per fF of touch, against the far end's at the same corner.

| Cm at section | Delay | Lead | Settling at tt, slow_cold, fast_hot | Output against the far end |
|---|---|---|---|---|
| 10 | 3 | 2 | 2.1, 1.5, 1.5 % | 100 % |
| 8 | 3 | 2 | 0.8, 0.4, 0.0 % | 99 % |
| 6 | 1 | 2 | 1.6, 1.6, 2.8 % | 103 to 105 % |
| 4 | 1 | 5 | 3.8, 3.8, 5.7 % | 104 to 106 % |
| 2 | 0 | 7 | 0.8, 0.3, 4.5 % | 100 to 106 % |
| 0 | 0 | 6 | 1.2, 7.4, 5.3 % | 80 to 100 % |

Sections 4 and 0 miss 5 % at one corner with their best setting. They stay open in `signoff/pending`, with the attempts in `doc/attempts/cm-position-*.rst`. A longer delay for sections 0 to 4 puts most of their charge into the previous chopper phase and reverses the output's sign.

## Power-up

Hold `rst_n` low for at least 2 ms after the supply and `iref` are up. The buffer's offset servo has a time constant near 0.4 ms and must settle before the power-up calibration starts, which it does two Tx periods after `rst_n` rises. The testbenches start from a settled operating point, so they do not show this wait.

## Tools

The project needs these on the machine:

- `signoff`, the project's sign-off command. The last line of each run is its verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list.
- ngspice 45 with XSPICE, which runs the controller's gate netlist inside the transistor simulation, and Verilator for the model and the controller's bench.
- xschem, which writes each leaf's netlist into `build/xschem/`.
- Magic, which draws the core from `layout/rx_frontend.tcl` with the PDK's device generators, and Netgen and KLayout, which `signoff` uses for LVS and DRC.
- Icarus Verilog for the controller's reset test and the model's unit tests.
- Yosys, which maps the controller onto XSPICE gates for the channel decks and onto the kit's sky130_fd_sc_hd cells for the power bench, and OpenROAD-flow-scripts under `FLOW_HOME` with OpenROAD and OpenSTA for the controller's flow.
- The SKY130 PDK (sky130A) under `PDK_ROOT`, with its sky130_fd_sc_hd library.
- Python 3 with NumPy and pytest, and matplotlib for `make plots`, which installs it.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| rx_a, rx_b | analog in | Rx electrodes |
| out_p, out_n | analog out | integrator output, valid while `valid` is high |
| iref | analog in | 5 uA bias current into the channel |
| clk | in | 25.6 MHz master clock |
| rst_n | in | asynchronous reset, active low |
| rate | in | 1 for a 400 kHz Tx, 0 for 100 kHz (characterisation only) |
| len1, len0 | in | integration window of 8, 16, 32 or 64 Tx periods |
| cal_en | in | 1 runs the calibration after reset at 400 kHz, 0 loads `code_in` |
| votes1, votes0 | in | calibration setting 0 to 3: majority of 1, 15, 15 or 15 decisions per search step, then 2, 64, 256 or 1024 single decisions averaged |
| code_in5 to code_in0 | in | cancellation code loaded when `cal_en` is 0 (bit 5 selects line b) |
| delay1, delay0 | in | chopper delay after each Tx edge, 0 to 3 clk cycles, set by the host for each Tx line |
| lead2, lead1, lead0 | in | lead capacitor beside each integrator input resistor, 100 fF plus 50 fF per step, set by the host for each Tx line |
| tx | out | Tx timing for the panel's driver |
| valid, cal_done | out | output held, calibration finished |
| code5 to code0 | out | cancellation side and magnitude in use |

## Repository

| Folder | Contents |
|---|---|
| `xschem/` | one schematic per leaf |
| `layout/` | the Magic Tcl script that draws rx_frontend |
| `spice/` | the channel above the leaves (`rx_channel.spice`) |
| `rtl/` | the controller |
| `model/` | the real-number channel model and its parameter files per corner |
| `flow/` | the controller's OpenROAD flow script, its configuration and constraints |
| `benches/` | the panel, one ngspice deck per row, the block testbenches in `blocks/`, and the SystemVerilog benches of the controller and the model's records |
| `tools/` | the scripts of the command benches (model, calibration, logic, reset, power), the noise window weighting, the finger merge of the extracted core, the standard-cell and XSPICE netlist writers, the model's records, and the datasheet's table and plots |
| `tests/` | tests of the measurement code, the model, the kit's resistor noise and the loop-gain method, and the planted faults in `faults/` |
| `signoff/` | the two configurations with their locked limits, the crossed corners and the pending list |
| `doc/` | datasheet and its plots, design review, design failures, attempt records, sweep and model records, the model and controller bench notes, and the CPU table |
