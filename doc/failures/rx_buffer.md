# rx_buffer design failures

## CMFB pushed out of saturation at fast_hot

The first-stage loads were lengthened to L = 2 µm while the CMFB diodes that mirror into them stayed at 1 µm. The mirror ratio was then wrong, and the CMFB pair device M7a sat 324 mV inside triode at fast_hot. The diodes now have the loads' length and two fifths of their width.

## Low loop gain into the calibration load

A 40/0.5 µm input pair over 4/1 µm loads gave 26 to 31 dB of loop gain into 51 kΩ, which is a 5 % gain error. Lengthening the pair to 1 µm and the loads to 2 µm raised it to 30 to 42 dB across corners.

## Input offset limited by the pfet_01v8_lvt mismatch

The kit gives a pfet_01v8_lvt pair a Vgs difference of 3.9 mV sigma at 40 × 1 µm, about 25 mV·µm, six times the regular pfet_01v8. A pair of 120 × 1 µm gives 2.2 mV sigma. Its gate capacitance with the 40 kΩ input resistor put a pole near the crossover and cut the phase margin to 52°, so 13 fF (Cfa, Cfb) across each feedback resistor cancels that pole. A larger pair costs the 10 MHz bandwidth at slow_cold, so the offset target is not met.

## Loop gain taken against the wrong ideal gain

The bench derives the loop gain from the closed-loop response. After Cfa and Cfb were added, the ideal gain rolls off as −10/(1 + s·Rf·Cf), and dividing by a flat −10 underestimated the phase margin by about 3°. The bench now divides by the rolled-off gain.
