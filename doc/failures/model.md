# Channel model failures

Figures in these notes come from the model bench, `signoff sim signoff/nisrx.toml model --corner tt` (leaves as schematics, rx_frontend extracted).

## Charge gain read at the wrong frequency

The first run put the model 4.2 % above the transistors. The charge amplifier's low-frequency gain was divided by the requested 30 kHz, while the .ac grid's nearest point lay at 31.6 kHz, so `Cin Rfb` came out 5.4 % high. The fit now uses the frequency of the point it reads (10 kHz, on the grid), and the same run gives -1.1 %.

## Carriage return in Icarus

Icarus reads the string literal `"\r"` as the letter r, so the parameter reader split `tx_r` into `tx_` and stopped on an unknown name, while Verilator read the file. The reader now compares bytes and ends a word at any control character or space.

## Operating point at slow_cold

The block run of the charge amplifier and buffer reached its slow_cold operating point only through source stepping, after gmin stepping warned that it failed. The bench took the warnings for a failed simulation. It now passes those two warnings and still fails on an error, a failed measure or a missing figure.
