# rx_controller design failures

These notes come from Icarus runs of the controller (`make reset` and a scratch testbench), the flow (`flow/run.sh`) and the standard-cell runs of the `power` bench at tt, with scratch decks of its logic part.

## First frame started early

The phase counter reset to 0, which is the period tick of delay 1, so a tick came on the first clk edge while the search was still idle. That tick used up one warm-up count and left the 100 kHz frame with a 400 kHz warm-up period, 7.5 us short. The counter now resets to the last phase of a 400 kHz period, so tx rises on the first edge and the first chopper rise is the first tick at every delay. A search still idle at that tick (delay 0) takes the first frame's rate from `cal_en` and `rate`. An Icarus run over every delay, rate and `cal_en` setting showed one whole period at the first frame's rate, with the frame's reset period starting on the second chopper rise.

## Chopper unknown in reset

`chop` indexed the tx history with `delay`, so an unknown `delay` made it unknown even though every history bit was reset. The chopper and the cancellation rail now pick their tap with a one-hot mask, which leaves them low in reset whatever `delay` is. The reset test counted 16 unknown samples of `chop` before the change and none after it. `code` was known in reset in that test.

## Icarus refused the search's enum

Icarus needs an explicit cast where a conditional expression assigns an enum, so the idle branch of the search now uses if and else.

## Hold repair ran out of buffers

The first flow run stopped in clock tree synthesis with RSZ-0060 (maximum buffer count) after 103 hold violations at the fast corner. The SDC gave the inputs no minimum delay and a clock uncertainty of 0.25 ns on hold as well as setup, and the hold margin was 0.2 ns. The host's settings and `cmp` now have a minimum input delay of a tenth of a period, the uncertainty on hold is 0.05 ns and the margin 0.05 ns.

## Standard cells too slow in the power bench

The 381 cells of the controller hold about 4,000 transistors. ngspice as signoff runs a deck took 369 s to expand their subcircuits, against 15 s with the kit's `ngbehavior=hsa`, and about 5 to 7 s of transient per clk cycle, so a frame would take hours and the cells alongside the channel's 77 us power run would still cost every one of its time points. The `power` bench is therefore a command (`tools/power_bench.py`) that runs the channel with the controller in d_cosim and then the cells alone over one 400 kHz Tx period after reset, both under `ngbehavior=hsa`, and adds the two.

## Tx period of 67 cycles in the standard cells

The first standard-cell run (a deck bench at tt, one clkbuf_16 on every clock pin) drew 49.5 uW between the first two chopper rises, but that period was 67 clk cycles instead of 64. Tx stayed high for 32 cycles and low for 35. The same Yosys netlist gives 64 cycles in Icarus with the kit's functional models.

Scratch reruns of that deck at tt with the eight phase bits saved showed the cause. On the clock edge at 1.93 us, 44 cycles after tx first rose, the phase counter went from 43 to 41 instead of 44, so the counts 41 to 43 came twice and the low half of tx lasted 35 cycles. ngspice took steps of 0.5 ns and 1 ns across that edge, and at the first of them the outputs of the counter's flip-flops had already moved while their clock was still low, which no circuit can do. A single dfrtp_1 simulated with 2 ps steps has a clock-to-output delay of 0.17 ns and captures new data up to about the clock's mid-rail crossing at its pin, so its hold margin in the counter is near 0.1 ns, well below the step. The simulator, not the circuit, decided the race.

Other settings moved the error without removing it. The flow's clock tree (a root and 8 leaf clkbuf_16) gave the same 43 to 41 step, `trtol=1` gave a step from 15 to 17 (a 63-cycle period) at twice the time points, and Gear integration left the counter stuck. The clock source's rising ramp now has a corner every 0.1 ns over its second half, where the flip-flops switch. Each corner is a breakpoint after which ngspice restarts with a short first-order step, so the edge is resolved in steps of about 10 to 50 ps. The bench reads the phase counter after every clock edge of the measured period and fails unless tx, chop and the counter each repeat after exactly 64 cycles. The netlist also carries the flow's clock tree now, because its buffers draw part of the controller's power.

With both changes the logic part of `power` at tt (kit cells from the Yosys netlist, no wiring parasitics) ran tx, chop and the phase counter exactly 64 cycles between the first two chopper rises (2500 ns), and the cells drew 82.8 uW over that period. The earlier 49.5 uW came from one clock buffer and a miscounted period, and is void. The breakpoints nearly triple the time points of the logic run, which took 11 min 49 s on one core in a standalone rerun; the whole bench (`signoff sim signoff/nisrx.toml power --corner tt`) took 14 min.

## Calibrations above 6 fF with noise

The model's calibration record at 255 votes per step left 0.12 % of calibrations above 6 fF at tt and 0.50 % at slow_cold, worst 6.9 fF, with the model of the time. A majority of 255 decisions still decides with about 1.25 times 15.6 fF over the root of 255, or 1.2 fF rms, at whichever step meets a threshold near the baseline, and half a step of rounding (2.4 fF) stands on top of that. A wrong decision at a threshold 3.6 fF from the baseline, about three standard deviations, leaves more than 6 fF. More votes per step would have pushed the search past 25 ms, and the array keeps its five binary bits, so the rounding stays. The search now ends with a refinement in which each single decision steps the signed code by one with the half unit on line b, and the floor of the mean of the last 1024 codes is kept. Because the decision noise is several steps wide, the refinement's decisions fall on the codes around the baseline and every one of them informs the mean, so the error of the kept code is about 1.25 times 15.6 fF over the root of 1024, 0.6 fF rms, and the whole calibration takes 17.2 ms. The search before it needs only 15 votes a step, because the refinement walks off any error it leaves.
