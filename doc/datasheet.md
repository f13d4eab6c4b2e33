# nisrx datasheet

nisrx is a differential receive channel for the touch controller of large display panels, in SKY130 1.8 V devices. It senses the difference in mutual capacitance between two adjacent Rx lines of a panel driven at 400 kHz and turns it into a differential voltage, integrated over a window of 8 to 64 Tx periods. A series capacitor at each Rx pin lets the panel line float, so the charge of a Tx edge on the far end of the line reaches the channel within the line's own diffusion time. A 5-bit cancellation array at each pin removes the baseline difference between the two lines, and an on-chip controller finds its code at power-up.

```
 rx_a ──┬─[Cin]─┐  ┌──Rfb‖Cfb──┐                          ┌─Cint─┐ (/8 cal)
        │       ├──┤ rx_frontend ├── rx_buffer ── chopper ─ Rint ─┤ amp  ├──┬── out_p/out_n
 rx_b ──┼─[Cin]─┘  └──Rfb‖Cfb──┘     (gain 10)                COFF  │
        │                                                           └── rx_comparator ── controller
 rx_cancel at each pin (5 bits + half unit, slewed rail) ◄──── code, phases ────────┘
```

The charge amplifier (`rx_frontend`, the drawn core) is a folded-cascode fully differential amplifier with a resistive common-mode loop and 4 pF series capacitors in a common-centroid array. The buffer (`rx_buffer`) has a resistive gain of 10. The integrator (`rx_integrator`) demodulates against the Tx phase with a chopper, samples its own offset on 5 pF per side before each window and integrates onto 2 pF MIM capacitors, of which seven eighths are switched out while calibrating. `rx_comparator` is a StrongARM latch, `rx_cancel` the cancellation array and `rx_bias` the bias and reference block. The controller (`rtl/rx_controller.sv`) is synthesisable SystemVerilog for the kit's sky130_fd_sc_hd cells.

## Pins

| Pin | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| rx_a, rx_b | analog in | Rx electrodes, each tied to vss through 1 MOhm inside the channel |
| out_p, out_n | analog out | integrator output, valid while `valid` is high |
| iref | analog in | 5 uA bias current into the channel |
| clk | in | 25.6 MHz master clock |
| rst_n | in | asynchronous reset, active low |
| rate | in | 1 for a 400 kHz Tx, 0 for 100 kHz (characterisation only) |
| len1, len0 | in | integration window of 8, 16, 32 or 64 Tx periods |
| cal_en | in | 1 runs the calibration after reset at 400 kHz, 0 loads `code_in` |
| votes1, votes0 | in | calibration setting 0 to 3: majority of 1, 15, 15 or 15 decisions per search step, then 2, 64, 256 or 1024 single decisions averaged |
| code_in5 to code_in0 | in | cancellation code loaded when `cal_en` is 0 (bit 5 selects line b) |
| delay1, delay0 | in | chopper delay after each Tx edge, 0 to 3 clk cycles |
| lead2, lead1, lead0 | in | lead capacitor beside each integrator input resistor, 100 fF plus 50 fF per step |
| tx | out | Tx timing for the panel's driver |
| valid, cal_done | out | output held, calibration finished |
| code5 to code0 | out | cancellation side and magnitude in use |

## Operating conditions

| Parameter | Value |
|---|---|
| Supply | 1.62 to 1.98 V |
| Temperature | -20 to 85 C |
| Bias current into `iref` | 5 uA |
| Master clock | 25.6 MHz, 0 to vdd |
| Tx rate | 400 kHz (100 kHz for characterisation) |
| Panel line | 3 kOhm and 1 nF per Rx line in ten sections, 2 pF of Cm at the far end |
| Tx drive | 3.3 V from 200 Ohm with 20 ns edges |
| Pad and protection | 1 pF per Rx pin |

Every figure below was taken with that panel and drive (benches/panel.spice and benches/sources.spice).

## Power-up and calibration

1. Apply the supply and `iref`, and hold `rst_n` low for at least 2 ms. The buffer's offset servo has a time constant near 0.4 ms and must settle before the calibration starts.
2. Set `delay` and `lead` for the Tx line in use (far-end crossings: delay 3, lead 2), `votes`, and `cal_en` high, then release `rst_n`. The controller drives Tx at 400 kHz for one whole warm-up period and starts the search.
3. Each decision integrates four Tx periods with Cint at one eighth and lasts six Tx periods (reset, four periods, hold). The search takes the majority of 1 decision per step at `votes` 0 and of 15 at the other settings. The first step picks the side, then bits 4 to 0 are tried from the top with the half unit on the other line, so the code rounds to the nearest step. A refinement follows in which every single decision moves the signed code up or down by one step, with the half unit on line b. After a warm-up of 0, 8, 16 or 32 decisions the codes of the next 2, 64, 256 or 1024 decisions (`votes` 0 to 3) are averaged, and the floor of the mean is kept, which is the baseline rounded to the nearest step. The noise spreads the refinement's decisions over the codes around the baseline, so their mean uses every decision, where a majority uses only the decisions of the step nearest the baseline. The whole calibration takes 0.12 ms at `votes` 0, 2.4 ms at 1, 5.4 ms at 2 and 17.2 ms at 3.
4. `cal_done` rises and `code` holds the result until the next reset. The cancelled charge follows vdd while the Tx charge does not, so a held code cancels the baseline as calibrated only at the supply at which it was found. After the supply moves, reset the channel to calibrate again. Frames then run at the rate and window set by `rate` and `len`: one period of integrator reset and offset sampling, the window, and one period of hold during which `valid` is high and the output can be converted.

With `cal_en` low the controller loads `code_in` instead, and takes a new `code_in` at the end of the next frame's reset period.

The decision noise of one four-period decision is 15.6 fF rms at 27 C (a .noise estimate, bench `noise` on the extracted core), 14.8 fF at slow_cold and 17.9 fF at fast_hot (model bench), so the refinement decides the residual in silicon. At `votes` 3 the mean of 1024 decisions carries about 1.25 times that over the root of 1024, 0.6 fF rms at tt and 0.7 fF at fast_hot, beside half a code step of rounding (2.4 fF at tt). The model bench calibrates four mismatch parts at `votes` 3 with that decision noise at nine baselines from -97 to +97 fF at each corner (project row `model_calibration`, model): the worst residual is 3.08 fF at tt, 3.61 fF at slow_cold and 3.76 fF at fast_hot (`make model-params` at commit 8a2874c). Use `votes` 3 in silicon.

The model's calibration record over 32 parts a corner and every baseline from -100 to 100 fF (`make model-calibration`) has not been made for this design yet. It stands in `signoff/pending`, and `doc/model/calibration.txt` still holds the record of the former design (255 votes a step, Rint switched in calibration), whose worst residual was 6.9 fF.

## Tx line settings

The chopper delay and the lead capacitor make up for the charge that is still arriving when the chopper flips, and depend on where the Tx line crosses the Rx lines. For crossings at the far end, delay 3 and lead 2 meet the settling limit for line time constants from 0.21 to 0.34 us. The README's table gives the setting for each lead and each crossing position, from `make sweep-line` and `make sweep-position`.

## Figures

The table holds every row of the specification and the project's own rows at every corner, from one whole run of `signoff run signoff/nisrx.toml` and `signoff run signoff/rx_frontend.toml`: `.ci/run` in a fresh clone of commit 2faeed0, which ended SIGNOFF PASS for both configurations (`doc/records/signoff_values.csv`, `doc/records/signoff_run.txt`). The corners are tt (1.8 V, 27 C), slow_cold (ss, 1.62 V, -20 C, high R and C) and fast_hot (ff, 1.98 V, 85 C, low R and C). "Extracted core" means rx_frontend from signoff's extraction of its layout (capacitance only), with each group of parallel fingers merged into one instance (`doc/sim_accuracy.rst`), and the other leaves as schematics with estimated wire loads. Rows with mismatch give the least and greatest of three fixed-seed samples. Noise is given at tt at -20, 27 and 85 C. In every channel bench the controller runs as its Yosys netlist in XSPICE gates, and each transient has a 100 ns max step at xtrtol 3. The channel bench drives `clk` from a pulse source swinging 0 V to vdd with 1 ns edges through 50 Ohm, and the other channel benches feed the clock as a digital net past its input bridge (`doc/sim_accuracy.rst`).

<!-- figures: written by tools/datasheet_table.py from doc/records/signoff_values.csv -->
| Row | Limit | tt | slow_cold | fast_hot | Unit | Source |
|---|---|---|---|---|---|---|
| output for a 300 fF touch over 32 periods at 400 kHz, typical | 400 to 800 | 545 |  |  | mV | extracted core, bench `channel` |
| output for a 300 fF touch over 32 periods at 400 kHz | 400 to 800 | 545 | 550 | 529 | mV | extracted core, bench `channel` |
| charge per Tx period at 400 kHz against 100 kHz, 8 periods after 2 | at most 5 | 2.14 | 1.46 | 1.51 | % | extracted core, bench `settling` |
| deviation of the output from a straight line, 0 to 300 fF | at most 2 | 0.00454 | 0.00389 | 0.00431 | % | extracted core, bench `linearity` |
| input-referred noise at the Rx electrode, 32-period window (.noise estimate) | at most 30 | 17.9 to 23.5 |  |  | uV rms | extracted core, .noise estimate, bench `noise` |
| input-referred noise, stretch goal (.noise estimate) (stretch goal) | at most 20 | 17.9 to 23.5 |  |  | uV rms | extracted core, .noise estimate, bench `noise` |
| supply power of the running channel | at most 1.6 | 1.04 |  |  | mW | extracted core, bench `power` |
| shift of the 32-period output at a 400 kHz Tx by a 1 V display pulse, share of a 300 fF signal, with mismatch | at most 10 | 0.0197 to 0.234 | 0.159 to 0.289 | 0.00723 to 0.16 | % | extracted core, bench `display` |
| baseline residual after calibration with one vote per step, baselines up to 100 fF, with mismatch | at most 6 | 1.35 to 2.07 | 0.754 to 2.26 | 1.09 to 2.11 | fF | extracted core, bench `calibration` |
| model output per fF against the transistors at the same corner | at most 3 | 0.12 | 0.195 | 0.184 | % | model against extracted core, bench `model` |
| charge amplifier differential phase margin, buffer as load | at least 60 | 110 | 109 | 112 | deg | extracted core, bench `ca_loop` |
| charge amplifier CMFB phase margin | at least 45 | 60.5 | 62.3 | 56.7 | deg | extracted core, bench `ca_loop` |
| buffer differential phase margin, integrator as load, both gain settings | at least 60 | 72.7 | 81.3 | 64.7 | deg | extracted core, bench `buffer_loop` |
| buffer CMFB phase margin | at least 45 | 89.7 | 98 | 79.7 | deg | extracted core, bench `buffer_loop` |
| integrator differential phase margin, integrating and offset sampling, comparator as load | at least 60 | 81.2 | 85.1 | 67.3 | deg | schematic, bench `integrator_loop` |
| integrator CMFB phase margin | at least 45 | 64.4 | 80.1 | 54.1 | deg | schematic, bench `integrator_loop` |
| worst CMFB output common-mode error 20 us after a supply ramp, from either rail | at most 30 | 9.89 | 8.75 | 12.7 | mV | extracted core, bench `startup` |
| failures of the controller's self-checking bench around the model | at most 0 | 0 |  |  |  | RTL with the model, Verilator, bench `logic` |
| controller outputs unknown after reset, Icarus | at most 0 | 0 |  |  |  | RTL, Icarus, bench `reset` |
| routing and design rule violations after the stock sky130hd flow | at most 0 | 0 |  |  |  | sky130hd flow, bench `flow` |
| worst setup or hold slack at the slow corner, 5 % derate | at least 0 | 0.351 |  |  | ns | sky130hd flow, bench `flow` |
| worst setup or hold slack at the fast corner, 5 % derate | at least 0 | 0.138 |  |  | ns | sky130hd flow, bench `flow` |
| baseline residual after calibration with MIM and supply extremes crossed | at most 6 |  | 0.667 to 1.97 | 1.51 to 1.8 | fF | extracted core, bench `calibration` |
| output for a touch on a tx line crossing next to the pins, share of the far-end output | 90 to 110 | 102 |  |  | % | extracted core, bench `near_tx` |
| baseline covered by the cancellation array at 400 kHz | at least 105 |  | 158 to 193 | 109 to 133 | fF | extracted core, bench `cancel_span` |
| difference between a calibration step and a frame in the ratio of a pin charge's output to a far-end charge's, every lead setting (1 % is 1 fF at a 100 fF baseline) | at most 1 | 0.234 to 0.364 | 0.209 to 0.748 | 0.634 to 0.716 | % | schematic, bench `integrator_weight` |
| worst baseline residual of the model's power-up calibration at votes 3 with decision noise, four mismatch parts at nine baselines from -97 to +97 fF | at most 6 | 3.08 | 3.61 | 3.76 | fF | model against extracted core, bench `model` |
| largest drift of the model bench's parameters from the committed model/params file of its corner, as a share of its tolerance (0.5 % of the value, 20 uV for offsets) | at most 1 | 0 | 0 | 0 |  | model against extracted core, bench `model` |
<!-- end of figures -->

The drawn core's own configuration adds one row: the common-mode error of rx_frontend with rx_buffer 20 us after a supply ramp is 2.1, 3.6 and 3.2 mV at tt, slow_cold and fast_hot against 30 mV (extracted layout, bench `frontend_startup`). The noise stretch goal of 20 uV is missed at 27 C (20.3 uV) and 85 C (23.5 uV). Power is 0.94 mW for the analog blocks over two running frames and 0.10 mW for the controller as kit standard cells over the first Tx period after reset, which holds every periodic activity of a frame once. Before calibration the +100 fF baseline reads with the channel's own offset, -3.0 to +6.0 fF over the nine samples (97.0 to 106.0 fF at +100 fF). The controller's routed block has 853 cells besides its fill and tap cells on a die of 24,798 um2, and its worst slack at both library corners is a hold slack.

## Characterisation from the model

The channel model (`model/rx_channel_model.sv`, doc/model.rst) takes its parameters from block runs at each corner and agrees with the transistors' 400 kHz gain within 0.2 % at every corner (model bench of `make model-params` at commit 8a2874c: 0.12 % at tt, 0.19 % at slow_cold, 0.18 % at fast_hot). The records in `doc/model/` come from it, with the controller in Verilator, and are made by `make model-records`.

| Record | tt | slow_cold | fast_hot |
|---|---|---|---|
| Output for 300 fF, 32 periods at 400 kHz | 547 mV | 551 mV | 533 mV |
| Worst deviation from a straight line, every fF from 0 to 300 fF | 0.010 % | 0.010 % | 0.010 % |
| Settling error at 400 kHz (transistors: see the table above) | 2.2 % | 1.9 % | 1.5 % |
| Tx rate up to which settling holds 5 % | 460 kHz | 474 kHz | 466 kHz |
| Full-scale touch at 400 kHz, 16, 32 and 64 periods | 1083, 547, 280 fF | 1078, 543, 276 fF | 1102, 562, 292 fF |
| Full-scale touch at 100 kHz, 16, 32 and 64 periods | 1076, 562, 307 fF | 1071, 554, 295 fF | 1116, 602, 349 fF |
| Shift by a 100 kHz display pulse, 400 kHz Tx | 0.006 % | 0.008 % | 0.010 % |
| Shift by a 100 kHz display pulse, 100 kHz Tx | 20.6 % | 20.6 % | 20.6 % |
| Shift by a 400 kHz display pulse, 400 kHz Tx | 15.4 % | 15.7 % | 15.2 % |

Full scale is the largest touch whose frame keeps the integrator within 0.5 V per side. The 8-period window holds the whole 2 pF of Cm at both rates. The gain per fF is 0.45 mV at 8 periods and doubles with each longer window at 400 kHz. A display pulse at the Tx rate or at its odd subharmonics (133 and 80 kHz) is in band and moves the output by up to 15 %, while the specified 100 kHz pulse leaves it within 0.010 %. At a 100 kHz Tx the 100 kHz pulse moves the output by about 21 %, which is why 100 kHz is for characterisation only.

## Plots

The plots are drawn by `make plots` (`tools/datasheet_plots.py`) from the committed records, and each names its record and whether it comes from the model or from transistors.

![Output against touch](plots/output_vs_touch.png)
![Settling against Tx rate](plots/settling_vs_rate.png)
![Input-referred noise against temperature](plots/noise_vs_temperature.png)
![Calibration residual against baseline, former design (record not yet made for this one)](plots/calibration_residual.png)
![Display shift against display frequency](plots/display_vs_frequency.png)

## Layout

The drawn core, rx_frontend, is 58,854 um2, clean in DRC (KLayout and Magic) and matched to its schematic by Netgen. The picture is drawn by `make picture` from the layout that `make layout` writes.

![rx_frontend layout](rx_frontend_layout.png)
