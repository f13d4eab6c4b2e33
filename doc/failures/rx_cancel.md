# rx_cancel design failures

## Rail current half of the plan

The pfet source of the rail driver was first drawn as 16 fingers against a two-finger diode, which gives 20 uA instead of 40 uA and doubles the edge. The diode is now a single 2 um finger, so each of the 16 output fingers carries its 2.5 uA.
