Cm position, attempt 1
======================

Design
   Chopper delay of 0 to 3 clk cycles and a lead of 100 to 400 fF in 100 fF steps, both set by the host for each Tx line, with the whole 2 pF of Cm at one section of the line (0 is the pin, 10 the far end).

Run
   ``signoff sim signoff/nisrx.toml settling --corner tt --at pos=0,2,4,6,8 --at delay=0,1,2,3 --at lead=...`` to choose a setting for each position, then ``make sweep-position`` with those settings at tt, slow_cold and fast_hot, rx_frontend extracted, the other leaves as schematics.

Result
   Sections 6, 8 and 10 stay within 2.9 %. With its best setting (delay 1, 400 fF) section 4 gives -4.0 % at tt, -4.6 % at slow_cold and -5.5 % at fast_hot. Section 2 (delay 0, 400 fF) gives -2.2, -0.4 and -6.1 %, and the pin (delay 0, 400 fF) +0.9, +7.2 and -5.6 %. A negative figure means more charge per period at 400 kHz than at 100 kHz. Longer delays put most of the charge of sections 0 to 4 into the previous chopper phase and reverse the output's sign.

Reading
   One lead step moves the figure near the pin by 3 to 4.5 %, more than the spread over the corners allows, so the steps were too coarse for sections 2 and 4.
