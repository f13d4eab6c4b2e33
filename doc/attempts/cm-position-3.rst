Cm position, attempt 3
======================

Design
   A third lead bit: the host now adds 50, 100 and 200 fF beside Cla (100 to 450 fF in 50 fF steps), with seven times each step in the calibration branch.

Run
   ``signoff sim signoff/nisrx.toml settling --corner tt,slow_cold,fast_hot --at pos=2 --at delay=0 --at lead=4,5,7``, the same for section 4 with delay 1 and leads 4 and 5, and section 4 with delays 0, 1 and 2 and leads 0 and 2 at tt and fast_hot, rx_frontend extracted.

Result
   Section 2 with delay 0 and 450 fF gives 1.1 % at tt, 0.0 % at slow_cold and 4.7 % at fast_hot, so it now meets 5 % at every corner. Section 4 stays near -4 % at tt and between -5.8 and -6.3 % at fast_hot for 300 to 400 fF, and reads 5.4 to 10 % at every other delay and lead tried. The pin is not improved by a finer step, because its figure spreads by 13 % over the corners at one setting.

Reading
   With Cm near the middle of the line, the charge most likely reaches the near half first and then spreads into the far half, so the pin voltage overshoots and returns slowly. The 400 kHz window cuts part of that return, and q400 exceeds q100. The lead answers a late tail of the same sign and no longer moves the figure past 300 fF. A second, slower lead time constant might serve, and has not been tried. Section 4 and the pin stay open with their best figures.
