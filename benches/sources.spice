* channel testbench sources: supply, reference, reset, control pins, display electrode and tx driver.
* a deck sets dcm, code, rate, len, cal_en, votes, delay, lead and the display pulse through .param,
* and places the clock, the channel (xchannel) and the panel (xpanel between txl, vcom, rx_a and rx_b).
* each deck's transient runs with a 10 ns step and a 100 ns max step: the edges of tx, chop and the switches
* are breakpoints, and between them the local truncation error sets the step (doc/sim_accuracy.rst).

* klu: the channel bench at tt took 7 % less time than with sparse. the noise deck keeps sparse
.option klu

.include benches/panel.spice
.include spice/rx_channel.spice

vdd vdd 0 {vdd}
iref vdd iref 5u
vrst rst_n 0 pwl(0 0 100n 0 102n {vdd})

vrate rate 0 {vdd*rate}
vlen1 len1 0 {vdd*floor(len/2)}
vlen0 len0 0 {vdd*(len-2*floor(len/2))}
vcal cal_en 0 {vdd*cal_en}
vvotes1 votes1 0 {vdd*floor(votes/2)}
vvotes0 votes0 0 {vdd*(votes-2*floor(votes/2))}
vcode5 code_in5 0 {vdd*(code<0)}
vcode4 code_in4 0 {vdd*(floor(abs(code)/16)-2*floor(abs(code)/32))}
vcode3 code_in3 0 {vdd*(floor(abs(code)/8)-2*floor(abs(code)/16))}
vcode2 code_in2 0 {vdd*(floor(abs(code)/4)-2*floor(abs(code)/8))}
vcode1 code_in1 0 {vdd*(floor(abs(code)/2)-2*floor(abs(code)/4))}
vcode0 code_in0 0 {vdd*(abs(code)-2*floor(abs(code)/2))}
vdelay1 delay1 0 {vdd*floor(delay/2)}
vdelay0 delay0 0 {vdd*(delay-2*floor(delay/2))}
vlead2 lead2 0 {vdd*floor(lead/4)}
vlead1 lead1 0 {vdd*(floor(lead/2)-2*floor(lead/4))}
vlead0 lead0 0 {vdd*(lead-2*floor(lead/2))}

vcom vcom 0 pulse(0 {vdisplay} {tdisplay} 1u 1u 4u 10u)
xtx tx txl tx_driver
