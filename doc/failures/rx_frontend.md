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

## Error pair headroom at fast_hot with 1.62 V

At the crossing of fast_hot with a 1.62 V supply (`ca_loop --corner fast_hot --at vdd=1.62`), M16 had 20.6 mV above its saturation voltage against 50 mV, and M15 32 mV. Its drain sits on the diode M18 near 0.67 V while its source followed vcm (0.54 V) by only 0.29 V, because the 0.5 um lvt pair runs near threshold at ff and 85 C. Doubling M17, M18, M6 and M7 at the same ratio lowered the diode by 47 mV and gave 64 mV, but the extra gate load on vcmfb took the common-mode margin down to 47 deg at fast_hot. A narrower pair (8 um) gave only 49 mV. The pair is now 24/1 in place of 24/0.5. The longer channel lifts its threshold, so M16 keeps 105 mV at that crossing, while the common-mode margin stays at 61 to 67 deg and the common-mode error of the charge amplifier rises from 5.9 to 7.4 mV at worst.

# Layout

Figures in these notes come from `signoff run signoff/rx_frontend.toml --only drc,lvs,pex` on the layout that `make layout` writes, and loop figures from `signoff sim signoff/nisrx.toml frontend_tb --corner tt`, on the extracted core unless a note says schematic.

## Passive wires shorted to transistor wires

The first layout brought the resistor ends to their tracks in metal2, the layer of the transistor stubs, which cross the same channel from the other side. Several stubs met at equal heights, so ina split into pieces and the Rfb ends reached no port. The resistor and capacitor ends now climb to metal4, which no transistor wire uses, and drop onto their track with a via3.

## Guard rings drawn on top of each other

Transistors stacked with their guard rings on one line put the ring contacts of two devices of unequal width over each other at an offset, which broke the licon, mcon and diffusion-contact spacing rules in both decks. Neighbours in one well now sit 0.5 um apart, which keeps the rings apart and still merges their wells.

## Via enclosures

Vias on the 0.23 um source and drain lines and on the gate bars failed the kit's rule that two adjacent sides of a via may not both fall under 0.085 um of enclosure, and Magic's rule that the metal past a via must cover its whole side. Metal2 wires are now 0.32 um wide, every via1 gets its own metal1 widening along its line, and the stacks at the resistor ends carry metal2 and metal3 pads. The isolated lower gate pads of the kit's transistor cells were under the metal1 minimum area and are now joined into a bar like the upper ones.

## Resistor segments against one schematic device

LVS merges series resistors and compares their total length, so eight segments of the layout did not match one 200 um device. Rfb and the sense resistors are now split in the schematic too. The kit's model adds a head of about 0.75 um of body to each device, so each segment is (L + 1)/N - 1 long (24.125 um for Rfb, 24.06 um for the sense resistors), which keeps each resistor's value at that of the single device.

## Common-mode capacitor on a track

C13 was first placed where its metal3 plate (vss) touched the vcm track, and the extraction stopped on vss and vcm shorted to the substrate. It now sits 8 um further out.

## Input tracks beside the opposite output

With the tracks in netlist order, the inb track ran 200 um beside out_a and put 15 fF of positive feedback against the 200 fF Cfb, and the differential crossover fell from 8.9 MHz (schematic) to 6.5 MHz. Each input now sits beside its own output, bias tracks separate the two sides, and every track is only as long as its stubs, which gives 7.5 MHz. What remains is mostly the metal5 buses of the Cin array, which cross the units of the other side (78 fF from ina to inb) and add 178 fF from ina to rx_a.

## Device parameters on the extracted core

The extracted core is flat and its devices are renumbered, so the saturation-margin loop of `frontend_tb` stopped with 'no such device'. The block testbench now reads node voltages only. `ca_loop` has the same loop and needs `--schematic` for its margins.

## Cin buses across the other side's units

Each inner row of the Cin array had its own metal5 buses for ina and inb and metal2 lines for rx_a and rx_b, drawn straight across all six units of the row, so every bus crossed the units of the other side and a vss bus crossed both. Row 1 now reaches an ina bus in the gap above it and row 2 an inb bus in the gap below. The far row of each side joins its bus through a metal5 strap between two columns (columns 1 and 2 for ina, 3 and 4 for inb) and a link that lies over units of its own side only. The rx lines follow the same gaps in metal2, the side dummies hang on the dummy rows through metal4, the dummy rows sit 2.5 um further out, and a metal4 vss shield in the axis gap keeps the facing plates of the two inner rows apart.

Couplings from `signoff extract signoff/rx_frontend.toml rx_frontend`, summed between the named nets of build/extracted/rx_frontend.spice:

| Nets | Before | After |
|---|---|---|
| ina to inb | 62.5 fF | 4.9 fF |
| rx_a to rx_b | 27.8 fF | 6.3 fF |
| ina to rx_a, inb to rx_b | 178.3, 178.4 fF | 179.4, 179.0 fF |
| ina to out_b, inb to out_a | 0.3, 0.6 fF | 0.3, 0.6 fF |
| ina to vss, inb to vss | 78.1, 71.2 fF | 35.7, 34.6 fF |

About 1.3 fF of ina to inb lies outside the array. Magic puts 43.9 fF of its own between the plates of a lone 1 pF unit, so 175.7 fF of ina to rx_a is the plates' and cannot be routed away. The differential crossover of `frontend_tb` at tt rose from 7.50 to 8.04 MHz (8.90 MHz on the schematic). The channel's output at tt stayed at 543.6 mV against 521.2 mV on the schematic (`signoff sim signoff/nisrx.toml channel --corner tt`), so that 4 % does not come from the buses. The likely cause is the plate parasitic, which adds 4.4 % to Cin, but it has not been tested on its own.
