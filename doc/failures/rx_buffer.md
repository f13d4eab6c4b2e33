# rx_buffer design failures

Figures in these notes come from the schematic, run with `signoff sim signoff/nisrx.toml` on the block testbench `benches/blocks/buffer_tb.spice` at tt, unless a note names another bench or corner.

## CMFB pushed out of saturation at fast_hot

The first-stage loads were lengthened to L = 2 µm while the CMFB diodes that mirror into them stayed at 1 µm. The mirror ratio was then wrong, and the CMFB pair device M7a sat 324 mV inside triode at fast_hot. The diodes now have the loads' length and two fifths of their width.

## Low loop gain into the calibration load

A 40/0.5 µm input pair over 4/1 µm loads gave 26 to 31 dB of loop gain into 51 kΩ, which is a 5 % gain error. Lengthening the pair to 1 µm and the loads to 2 µm raised it to 30 to 42 dB across corners.

## Input offset limited by the pfet_01v8_lvt mismatch

The kit gives a pfet_01v8_lvt pair a Vgs difference of 3.9 mV sigma at 40 × 1 µm, about 25 mV·µm. A 16-pair fixed-seed run gives about twice the spread of the regular pfet_01v8 at the same size (1.5 against 0.75 mV sigma at 120 × 1 µm). A pair of 120 × 1 µm gives 2.2 mV sigma. Its gate capacitance with the 40 kΩ input resistor put a pole near the crossover and cut the phase margin to 52°, so 13 fF (Cfa, Cfb) across each feedback resistor cancels that pole. A larger pair costs the 10 MHz bandwidth at slow_cold, so sizing alone could not meet the offset target (see the offset servo below).

## Loop gain taken against the wrong ideal gain

The bench derives the loop gain from the closed-loop response. After Cfa and Cfb were added, the ideal gain rolls off as −10/(1 + s·Rf·Cf), and dividing by a flat −10 underestimated the phase margin by about 3°. The bench now divides by the rolled-off gain.

## Chain offset at the chopper

The buffer multiplied the charge amplifier's offset by 10 and its own by 11, which gave about 25 mV sigma at the chopper and offset ramps of over 100 mV in the later calibration steps. Sizing could not halve both offsets, because the gate capacitance of a larger pair meets the 40 kΩ input resistors. A slow offset servo now senses the outputs through 200 kΩ, integrates their difference on 10 pF and injects a correcting current into the summing nodes, so the output offset is that of the servo pair (about 1 mV sigma) and the low-frequency corner sits near 4 kHz.

## Servo reference taken from the mirror node

The first cut drove the reference side of the injection pair from the diode node of the servo mirror. That node follows the sense input, so the servo had a proportional path that took 4 % off the gain at 100 kHz. A replica diode (Mrt, Mn3) now gives a quiet reference.

## Injection into a feedback tap

Injecting at the 80 kΩ tap of each feedback string put the injection pair in triode at fast_hot, where the tap carries the output signal, and the gain at 400 kHz rose to 11.1. The pair now drives the summing nodes, which carry no signal, with a 0.4 µA tail. The servo mirror is narrowed to 3/20 µm to lift vc and nr, so the injection pair keeps 27 mV of margin at fast_hot and its tail 34 mV at slow_cold.

## Series tail reported as triode

Two 0.42/20 µm devices in series made a 26 nA servo tail, and the margin check flagged the upper one, which runs in triode by design. A single 0.42/20 µm device at about 50 nA replaced them.

## Loop gain read below the servo corner

The bench read the gain and loop gain at its lowest frequency, where the servo now removes the signal, and `cph` carried the servo's low-frequency phase lead into a phase margin of 427°. Gain and loop gain are now read at 400 kHz, and the phase uses `ph`.

## Servo lowering the 100 kHz charge

With the servo's corner near 4 kHz the channel's charge per period at 100 kHz fell by 3.8 % while the 400 kHz charge stayed, so the settling row read 0.27 % instead of the 4.5 % that the same chain gives with the servo stopped. A 100 kHz Tx keeps energy within the servo's reach, and a servo that shapes it flatters that row. A 267 kOhm resistor across the sense gates now passes 0.4 of the output difference and the servo capacitor is 40 pF, which puts the corner near 400 Hz and costs 0.5 % of the 100 kHz charge. The servo's own offset now reaches the output 2.5 times larger (about 2.5 mV sigma), and it needs about 2 ms after power-up to settle.

## Injection pair and its tail at opposite corners

Mj1 and Mj2 kept 27 mV above saturation at fast_hot and Mjt 34 mV at slow_cold. The tail node sits at vc plus the source-gate voltage of the pair and moved by 0.39 V between those corners, while Mjt, a mirror of the 10 uA bp diode, needed 0.25 to 0.36 V. Mjt is now 8/2 µm and mirrors its own 8/2 µm diode (Mjb), fed with 0.4 uA from the ib diode (Mnjb), so it runs near weak inversion. The pair's well moved from jtail to vdd, and the body effect lifts jtail by about 0.16 V at fast_hot and 0.05 V at slow_cold. The injection devices now keep 210 mV at fast_hot and Mjt 164 mV at slow_cold. Lengthening Mn1 and Mn2 to lift vc was not possible, because the kit's nfet_01v8 stops at 20 µm. The servo corner rose from 495 to 557 Hz at tt and from 455 to 576 Hz at fast_hot, because the smaller slope factor of the pair with its well at vdd raises its gm.

## Loop margin with rx_frontend as the source

`buffer_loop` drives the buffer from the extracted rx_frontend. The charge amplifier's closed-loop output impedance rises from 1.6 kΩ at 400 kHz to a resistive peak of 11 to 12.5 kΩ near 10 MHz and turns capacitive above it. In series with Ria and Rib it raises the feedback factor near the crossover and lowers the pole that the 40 kΩ leg forms with the 0.34 pF gate capacitance of the pair (cgg of M1a at tt). The crossover moved from 8.2 to 9.7 MHz and the differential margin fell from 65° with an ideal source to 48° at fast_hot. A 60/1 µm pair, 80/0.75 µm with 0.45 pF and 4.3 kΩ, and pairs of length 0.5 µm were tried first and each cost either bandwidth or loop gain.

The source impedance is now treated as part of the feedback network. Cfa and Cfb grew from 13 to 30 fF, which cancels the summing-node pole with the 12 kΩ source in the input leg, and 300 fF across each input resistor (Cia, Cib) keeps Ria·Cia equal to Rfa·Cfa, so the ideal gain stays flat at −10 and the closed-loop bandwidth holds. The Miller capacitors went from 0.5 to 0.37 pF for the loop gain that the lead pair takes away, and the zero resistors from 3 to 8 kΩ, which puts the left-half-plane zero near 70 MHz. The currents are unchanged (159 µA at tt).

| Figure | Before | After |
|---|---|---|
| `buffer_loop` dm_pm_deg, tt / slow_cold / fast_hot | 53.2 / 59.0 / 48.1° | 72.6 / 81.2 / 64.6° |
| `buffer_loop` cm_pm_deg, tt / slow_cold / fast_hot | 58.1 / 62.5 / 54.8° | 88.7 / 97.2 / 78.8° |
| `buffer_tb` bw_mhz_51k, slow_cold | 10.34 MHz | 10.64 MHz |
| `settling` error_pct, tt / slow_cold / fast_hot | 2.21 / 1.56 / 1.59 % | 2.14 / 1.48 / 1.53 % |
| `noise` input_uv, tt at 85 °C | 24.7 µV | 23.6 µV |

The lead pair adds about 0.3 pF to the charge amplifier's load, and `ca_loop` moved from 13.1 to 11.2 MHz and from 98° to 112° at fast_hot. `buffer_tb` now divides by the ideal gain of both capacitor pairs.

## CMFB mirror ratio off by the model bins

The CMFB diode M8a (3.2/2 µm) and the first-stage loads M3a, M3b (8/2 µm) fell in different width bins of the nfet_01v8 model, so the diode carried 0.36 of a load current instead of 0.4. The CMFB pair had to unbalance by about 2 µA to make up for it, which left the buffer's output common mode 21 mV above vcm at tt and was most of the `startup` error. The loads and the diodes are now drawn in fingers of the same 3.2 µm width (M3 16/1 µm with nf 5, M8 6.4/1 µm with nf 2). The output common-mode error is below 1 mV at every corner, and `startup` reports 8.7 to 12.7 mV, now set by the integrator.

## CMFB pair at fast_hot with 1.62 V

M7b ran 34 mV inside triode at fast_hot with 1.62 V, because its drain sat at the gate-source voltage of the M8b diode while its source follows vcm, which is low at 1.62 V. Moving its well to vdd would have taken the room from M6 at slow_cold. The same change as above lowers the diode voltage instead. The loads and diodes have four times the former W/L at the same gate area, so cmfb falls by about 0.1 V and M7a and M7b keep 77 mV at fast_hot with 1.62 V. M1b is now the worst device there with 61 mV. The smaller capacitance at cmfb also raised the common-mode margin.

## Servo corner raised by the injection well

The servo corner had risen to 557 Hz at tt when the injection pair's well moved to vdd. Mnjb is now 0.5/8 µm instead of 0.5/6 µm, so the injection tail carries 0.33 µA at tt (0.27 µA at slow_cold) and the corner is 468 Hz at tt, 427 Hz at slow_cold and 485 Hz at fast_hot. The correction range at the output falls from 160 to about 130 mV at tt (110 mV at slow_cold).
