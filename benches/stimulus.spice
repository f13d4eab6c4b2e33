* channel testbench common part: the sources, the master clock and the channel.
* the clock is an XSPICE digital net, which costs the analog solver no time points.
.include benches/sources.spice

aclock 0 clk master_clock
.model master_clock d_osc cntl_array=[-1 1] freq_array=[25.6meg 25.6meg]

xchannel vdd 0 rx_a rx_b out_p out_n iref clk rst_n rate len1 len0 cal_en votes1 votes0
+ code_in5 code_in4 code_in3 code_in2 code_in1 code_in0 delay1 delay0 lead2 lead1 lead0 tx valid cal_done code5 code4 code3 code2 code1 code0
+ rx_channel_digital_clock
