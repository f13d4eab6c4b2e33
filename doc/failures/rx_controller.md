# rx_controller design failures

These notes come from Icarus runs of the controller (`make reset` and a scratch testbench), the flow (`flow/run.sh`) and the standard-cell bench `logic_power` at tt.

## First frame started early

The phase counter reset to 0, which is the period tick of delay 1, so a tick came on the first clk edge while the search was still idle. That tick used up one warm-up count and left the 100 kHz frame with a 400 kHz warm-up period, 7.5 us short. The counter now resets to the last phase of a 400 kHz period, so tx rises on the first edge and the first chopper rise is the first tick at every delay. A search still idle at that tick (delay 0) takes the first frame's rate from `cal_en` and `rate`. An Icarus run over every delay, rate and `cal_en` setting showed one whole period at the first frame's rate, with the frame's reset period starting on the second chopper rise.

## Chopper unknown in reset

`chop` indexed the tx history with `delay`, so an unknown `delay` made it unknown even though every history bit was reset. The chopper and the cancellation rail now pick their tap with a one-hot mask, which leaves them low in reset whatever `delay` is. The reset test counted 16 unknown samples of `chop` before the change and none after it. `code` was known in reset in that test.

## Icarus refused the search's enum

Icarus needs an explicit cast where a conditional expression assigns an enum, so the idle branch of the search now uses if and else.

## Hold repair ran out of buffers

The first flow run stopped in clock tree synthesis with RSZ-0060 (maximum buffer count) after 103 hold violations at the fast corner. The SDC gave the inputs no minimum delay and a clock uncertainty of 0.25 ns on hold as well as setup, and the hold margin was 0.2 ns. The host's settings and `cmp` now have a minimum input delay of a tenth of a period, the uncertainty on hold is 0.05 ns and the margin 0.05 ns.

## Standard cells too slow in the power bench

The 381 cells of the controller hold about 4,000 transistors. ngspice as signoff runs it took 369 s to expand their subcircuits, against 15 s with the kit's `ngbehavior=hsa`, and about 5 to 7 s of transient per clk cycle, so a frame would take hours and the cells alongside the channel's 77 us power run would still cost every one of its time points. The cells are simulated alone over one 400 kHz Tx period in `logic_power`, and the power row still counts the analog blocks only.

## Tx period of 67 cycles in the standard cells

`logic_power` at tt (`signoff sim signoff/nisrx.toml logic_power --corner tt`) drew 49.5 uW from the logic supply between the first two chopper rises, but that period was 2617 ns, or 67 clk cycles instead of 64. Tx stayed high for 32 cycles and low for 35. The same Yosys netlist, simulated in Icarus with the kit's functional Verilog models, gives 64 cycles at every delay and rate, so the difference lies in the transistor-level run (one clkbuf_16 drives every clock pin there, where the flow builds a tree). The cause is not found yet, and the figure stays provisional until it is.
