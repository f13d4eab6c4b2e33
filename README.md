# nisrx

nisrx is a differential receive channel for the touch controller of large display panels, built from SKY130 1.8 V devices for a 1.62 to 1.98 V supply and -20 to 85 C. It senses the difference between two adjacent Rx lines of a mutual-capacitance panel at a 400 kHz Tx drive. Each Rx pin reaches the channel through a series capacitor, so the panel line floats instead of draining through its own resistance into a virtual ground, and the charge of a Tx edge arrives on the slowest Tx-to-Rx path within the line's diffusion time.

```
 rx_a ──┬─[Cin]─┐  ┌──Rfb‖Cfb──┐                          ┌─Cint─┐
        │       ├──┤ rx_frontend ├── rx_buffer ── chopper ─ Rint ─┤ amp  ├──┬── out_p/out_n
 rx_b ──┼─[Cin]─┘  └──Rfb‖Cfb──┘     (gain 10)     (/8 cal)   COFF  │
        │                                                           └── rx_comparator ── controller
 rx_cancel at each pin (5 bits + half unit, slewed rail) ◄──── code, phases ────────┘   (SystemVerilog)
```

A fully differential folded-cascode charge amplifier (`rx_frontend`) turns the difference current into a voltage pulse, a resistive-gain buffer (`rx_buffer`) scales it, and a chopped integrator (`rx_integrator`) demodulates it against the Tx phase and accumulates it over 8 to 64 Tx periods. A 5-bit MIM array at each pin (`rx_cancel`) removes the baseline difference between the lines, and a SystemVerilog controller finds its code at power-up from a StrongARM comparator (`rx_comparator`). `rx_bias` makes every bias current and the VDD/3 and VDD/2 references from a 5 uA input.

## Results

Figures from the schematic (every leaf as transistors, the controller in d_cosim with Verilator), from the whole `signoff run signoff/nisrx.toml` at the commit that carries this table. The corners are tt (1.8 V, 27 C), slow_cold (ss, 1.62 V, -20 C, high R and C) and fast_hot (ff, 1.98 V, 85 C, low R and C). Rows with mismatch use three fixed-seed samples at each corner. The drawn core does not exist yet, so no figure comes from an extracted layout.

| Row | Limit | Worst figure | Where | Source |
|---|---|---|---|---|
| Output for a 300 fF touch, 32 periods at 400 kHz | 400 to 800 mV | 495 mV (512 mV at tt) | fast_hot | schematic, bench `channel` |
| Charge at 400 kHz against 100 kHz | at most 5 % | 4.4 % | slow_cold | schematic, bench `settling` |
| Linearity, 0 to 300 fF | at most 2 % | 0.006 % | tt | schematic, bench `linearity` |
| Input-referred noise, 32 periods | at most 30 uV rms | 20.8 uV (17.4 at -20 C) | tt, 85 C | schematic, bench `noise`, .noise estimate |
| Supply power | at most 1.6 mW | 0.93 mW | tt | schematic, bench `power` |
| Shift by a 1 V display pulse | at most 10 % | 0.16 % | slow_cold, sample 2 | schematic, bench `display` |
| Residual after calibration, one vote | at most 6 fF | 5.7 fF | fast_hot, sample 2 | schematic, bench `calibration` |
| Near Tx line, share of the far-end output | 90 to 110 % | 107 % | tt | schematic, bench `near_tx` (project row) |
| Cancellation span | at least 105 fF | 108 fF | fast_hot at 1.62 V | schematic, bench `cancel_span` (project row) |
| Residual after calibration, MIM and supply crossed | at most 6 fF | 3.3 fF | slow_cold at 1.98 V | schematic, bench `calibration` (project row) |

The residual before calibration is the baseline itself, 100 fF. The noise stretch goal of 20 uV is missed at 85 C. The stability, start-up, model and controller rows are not built yet and are listed in `signoff/pending` with the drawn core and the planted faults. Only SIGNOFF PASS is signed off, and this project ends SIGNOFF OPEN until those items exist.

## Use

Two commands do all the set-up on a fresh machine after a clone:

```
make channel   # builds the netlists, the controller library and the layout, runs the channel at typical
make check     # unit tests, then the whole sign-off of both configurations
```

`make channel` prints `out_mv`, the output for a 300 fF touch over 32 periods. `make check` is the command that CI runs (`.ci/run`). It runs `signoff run signoff/rx_frontend.toml` (the drawn core: DRC, LVS, extraction, its start-up row and its planted layout fault) and then `signoff run signoff/nisrx.toml` (the whole channel), and each run ends with its own verdict line.

Longer records are make targets outside CI, and each writes a file in `doc/sweeps/` whose first line names the target: `make sweep-line` (settling against the line's resistance for every lead setting), `make sweep-position` (settling along the line) and `make crossed` (each block's testbench at the crossed corners). `make layout` draws the core, and `make picture` redraws `doc/rx_frontend_layout.png` from it.

## Power-up

Hold `rst_n` low for at least 2 ms after the supply and `iref` are up. The buffer's offset servo has a time constant near 0.4 ms and must settle before the power-up calibration starts, which it does two Tx periods after `rst_n` rises. The testbenches start from a settled operating point, so they do not show this wait.

## Tools

The project needs these on the machine:

- `signoff`, the project's sign-off command. The last line of each run is its verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list.
- ngspice 45 with XSPICE's `d_cosim` and its `vlnggen` script, and Verilator, for the controller inside the transistor simulation.
- xschem, which writes each leaf's netlist into `build/xschem/`.
- Magic, which draws the core from `layout/rx_frontend.tcl` with the PDK's device generators, and Netgen and KLayout, which `signoff` uses for LVS and DRC.
- The SKY130 PDK (sky130A) under `PDK_ROOT`.
- Python 3 with NumPy and pytest.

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
| votes1, votes0 | in | decisions per calibration step: 1, 15, 63 or 255 |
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
| `rtl/` | the controller and its d_cosim wrapper |
| `benches/` | the panel, one ngspice deck per row, and the block testbenches in `blocks/` |
| `tools/` | the noise window weighting that the noise bench runs after .noise, and the layout picture |
| `tests/` | tests of the measurement code, of the kit's resistor noise and of the loop-gain method, and the planted faults in `faults/` |
| `signoff/` | the two configurations with their locked limits, the crossed corners and the pending list |
| `doc/` | design review, design failures, attempt records, sweep records, the CPU table and the layout picture |
