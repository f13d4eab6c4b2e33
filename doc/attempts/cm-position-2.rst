Cm position, attempt 2
======================

Design
   The chopper one clk cycle ahead of the Tx edge, so that a charge that reaches Cin at once falls wholly into the new phase. It was tried without changing the controller, by delaying the bench's Tx driver by one clk cycle (40 ns) in a scratch copy of the panel, with delay 0.

Run
   ``signoff sim`` of that copy at tt, slow_cold and fast_hot with Cm at sections 0, 2 and 4 and leads of 200, 300 and 400 fF, rx_frontend extracted. Eighteen of the 27 runs finished before the run was stopped.

Result
   At tt the figures were within 0.6 % of attempt 1 at every position and lead (section 4 with 400 fF 4.9 %, section 0 1.1 %, section 2 2.6 %). At slow_cold section 0 with 300 fF gave 0.6 % and section 2 3.4 %.

Reading
   The chopper's timing against the Tx edge is not what sets the error near the pin; the lead is. The controller was left as it was.
