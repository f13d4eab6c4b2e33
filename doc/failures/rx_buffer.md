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
