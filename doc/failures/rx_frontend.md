# rx_frontend design failures

Figures in these notes come from the schematic, run with `signoff sim signoff/nisrx.toml` on the block testbench `benches/blocks/frontend_tb.spice` at tt, unless a note names another bench or corner.

## Mirrors short of their ratio

The first cut gave a 103 uA tail from 24 fingers of the 5 uA unit, and the output common mode sat at 0.52 V because the CMFB ran out of range. The series-resistance squares (nrd, nrs) had been written per finger, so the wide devices carried the unit's resistance at many times its current. They are now 0.29/W for the whole device, and the fixed and CMFB shares of the folding sinks are set from simulated currents.

## Differential crossover too low

With a 53 uA, gm/Id 10 input pair the loop crossed at 3 MHz. The 40 kOhm rx_buffer input to vcm holds the amplifier's DC gain to gm times about 30 kOhm, so only gm helps, and a unity-gain frequency near 250 MHz says little here. The pair is now 200/0.35 at 75 uA (gm 1.12 mS), and wider NMOS cascodes keep more of the signal current out of the folding node, which gives 8.7 MHz at tt.

## CMFB phase margin

The CMFB loop first had 39 deg of margin because of the pole at the sense midpoint (200 kOhm into the error pair's gates) and a second one at the sink mirror gate. A 40 fF MIM bypass across each sense resistor removes the first.

## Device parameters in a bench loop

In the ngspice control language `@m.x1.$dev[vds]` reads `[vds]` as an index into `$dev` and returns a wrong value without an error. The bench keeps the bracket in its own variable (`$pvds`) and appends it.

## CMFB margin and accuracy with rx_buffer as load

With the real rx_buffer as load, the common-mode loop had 32 to 37 deg of phase margin and the output common mode sat 36 mV above vcm at fast_hot (bench `ca_loop`). The ideal 40 kOhm load of the block testbench had hidden both, because it held the common-mode gain down. The error came from the current budget, not from the loop gain: the sinks' fixed share is an NMOS copy of ib while the rest of the fold is PMOS, and the diode M18 sat at 0.62 V against 0.30 V on M6, so the 4x mirror gave 3.8x. The fixed share is now 15 uA and the CMFB share 77 uA, a cascode M27 (a copy of M8) holds M18 at the fold voltage, and the wider error pair carries 20 uA. The higher common-mode gain pushed the crossover to about 100 MHz, so 560 fF from cms to vss (C13) forms a lag-lead with C11 and C12. The crossover is now near 27 MHz with 59 to 65 deg, and the error is within 5 mV at every corner. A 1 um mirror (M6, M18) put 33 to 41 deg back, because of its gate load on vcmfb. The 0.5 um sinks raise the noise estimate at 85 C from 20.8 to 22.1 uV.
