CI time, attempt 1
==================

Design
   The channel decks ran the controller in d_cosim at a 10 ns step, because the co-simulation loses or gains clk cycles when an analog step holds more than one clk edge. The controller now runs as its Yosys netlist in XSPICE gates, which ngspice steps back with the analog solution, and each channel transient runs at xtrtol 3 with a 100 ns max step (``doc/sim_accuracy.rst``). No row, corner, sample or planted fault was removed, and no bench prints less.

Run
   ``.ci/run`` once, whole, in a fresh clone of commit 972c724 with an empty HOME folder, on the 8-core machine of the earlier 71-minute run.

Result
   Both configurations at SIGNOFF PASS. ``make check`` took 2485 s (41 min 25 s, 245 CPU minutes), against 4260 s and 441 CPU minutes before; the nisrx spec check took 1990 s and its faults 384 s. The target is 30 minutes.

Reading
   The 13 calibration runs take about 110 of the 245 CPU minutes, 8 to 9.6 minutes each, and the crossed ones start last and set the end of the spec check. Even with every core busy from start to end, 245 CPU minutes need 31 minutes of wall time on 8 cores. About 20 time points per switching edge, at six edges per Tx period, now make most of each run, and per time point the device evaluation of some 460 transistors takes most of the time. Loosening trtol further misjudged a calibration step. Not yet tried: running the edge-free parts of a run at a longer max step, and fewer time points per edge, for example from the 2 ns edges of the controller's bridges.
