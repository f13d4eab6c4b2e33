# nisrx datasheet

nisrx is a differential receive channel for the touch controller of large display panels, in SKY130 1.8 V devices. It senses the difference in mutual capacitance between two adjacent Rx lines of a panel driven at 400 kHz and turns it into a differential voltage, integrated over a window of 8 to 64 Tx periods. A series capacitor at each Rx pin lets the panel line float, so the charge of a Tx edge on the far end of the line reaches the channel within the line's own diffusion time. A 5-bit cancellation array at each pin removes the baseline difference between the two lines, and an on-chip controller finds its code at power-up.

```
 rx_a ──┬─[Cin]─┐  ┌──Rfb‖Cfb──┐                          ┌─Cint─┐
        │       ├──┤ rx_frontend ├── rx_buffer ── chopper ─ Rint ─┤ amp  ├──┬── out_p/out_n
 rx_b ──┼─[Cin]─┘  └──Rfb‖Cfb──┘     (gain 10)     (/8 cal)   COFF  │
        │                                                           └── rx_comparator ── controller
 rx_cancel at each pin (5 bits + half unit, slewed rail) ◄──── code, phases ────────┘
```

The charge amplifier (`rx_frontend`, the drawn core) is a folded-cascode fully differential amplifier with a resistive common-mode loop and 4 pF series capacitors in a common-centroid array. The buffer (`rx_buffer`) has a resistive gain of 10. The integrator (`rx_integrator`) demodulates against the Tx phase with a chopper, samples its own offset on 5 pF per side before each window and integrates onto 2 pF MIM capacitors. `rx_comparator` is a StrongARM latch, `rx_cancel` the cancellation array and `rx_bias` the bias and reference block. The controller (`rtl/rx_controller.sv`) is synthesisable SystemVerilog for the kit's sky130_fd_sc_hd cells.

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
| votes1, votes0 | in | decisions per calibration step: 1, 15, 63 or 255 |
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
| Master clock | 25.6 MHz |
| Tx rate | 400 kHz (100 kHz for characterisation) |
| Panel line | 3 kOhm and 1 nF per Rx line in ten sections, 2 pF of Cm at the far end |
| Tx drive | 3.3 V from 200 Ohm with 20 ns edges |
| Pad and protection | 1 pF per Rx pin |

Every figure below was taken with that panel and drive (benches/panel.spice and benches/stimulus.spice).

## Power-up and calibration

1. Apply the supply and `iref`, and hold `rst_n` low for at least 2 ms. The buffer's offset servo has a time constant near 0.4 ms and must settle before the calibration starts.
2. Set `delay` and `lead` for the Tx line in use (far-end crossings: delay 3, lead 2), `votes`, and `cal_en` high, then release `rst_n`. The controller drives Tx at 400 kHz for one whole warm-up period and starts the search.
3. Each search step integrates four Tx periods with Rint at one eighth and takes the majority of `votes` decisions. The first step picks the side, then bits 4 to 0 are tried from the top with the half unit on the other line, so the code rounds to the nearest step. A step lasts six Tx periods (reset, four periods, hold), so the whole search takes 90 us at one vote, 1.4 ms at 15, 5.7 ms at 63 and 23 ms at 255.
4. `cal_done` rises and `code` holds the result until the next reset. Frames then run at the rate and window set by `rate` and `len`: one period of integrator reset and offset sampling, the window, and one period of hold during which `valid` is high and the output can be converted.

With `cal_en` low the controller loads `code_in` instead, and takes a new `code_in` at the end of the next frame's reset period.

The decision noise of one four-period step is 15.6 fF rms at 27 C (a .noise estimate, bench `noise` on the extracted core), so the vote setting decides the residual in silicon. @@VOTES@@

## Tx line settings

The chopper delay and the lead capacitor make up for the charge that is still arriving when the chopper flips, and depend on where the Tx line crosses the Rx lines. For crossings at the far end, delay 3 and lead 2 meet the settling limit for line time constants from 0.21 to 0.34 us. The README's table gives the setting for each lead and each crossing position, from `make sweep-line` and `make sweep-position`.

## Figures

The table holds every row of the specification and the project's own rows at every corner, from one whole run of `signoff run signoff/nisrx.toml` and `signoff run signoff/rx_frontend.toml`: @@RUN@@. The corners are tt (1.8 V, 27 C), slow_cold (ss, 1.62 V, -20 C, high R and C) and fast_hot (ff, 1.98 V, 85 C, low R and C). "Extracted core" means rx_frontend from its extracted layout (capacitance only) with the other leaves as schematics with estimated wire loads. Rows with mismatch give the least and greatest of three fixed-seed samples. Noise is given at tt at -20, 27 and 85 C. The controller runs in d_cosim with Verilator in every transistor bench.

<!-- figures: written by tools/datasheet_table.py from doc/records/signoff_values.csv -->
<!-- end of figures -->

@@NOTES@@

## Characterisation from the model

The channel model (`model/rx_channel_model.sv`, doc/model.rst) takes its parameters from block runs at each corner and agrees with the transistors' 400 kHz gain within 1.7 %. The records in `doc/model/` come from it, with the controller in Verilator, and are made by `make model-records`.

@@MODEL@@

## Plots

The plots are drawn by `make plots` (`tools/datasheet_plots.py`) from the committed records, and each names its record and whether it comes from the model or from transistors.

![Output against touch](plots/output_vs_touch.png)
![Settling against Tx rate](plots/settling_vs_rate.png)
![Input-referred noise against temperature](plots/noise_vs_temperature.png)
![Calibration residual against baseline](plots/calibration_residual.png)
![Display shift against display frequency](plots/display_vs_frequency.png)

## Layout

The drawn core, rx_frontend, is 58,854 um2, clean in DRC (KLayout and Magic) and matched to its schematic by Netgen. The picture is drawn by `make picture` from the layout that `make layout` writes.

![rx_frontend layout](rx_frontend_layout.png)
