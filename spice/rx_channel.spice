* nisrx receive channel

* the controller's gates, rx_controller_gates (make xspice)
.include build/xspice/rx_controller.spice

* every input, clk too, switches at half the supply
.model rx_channel_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1n fall_delay=1n

.subckt rx_channel vdd vss rx_a rx_b out_p out_n iref clk rst_n rate len1 len0 cal_en votes1 votes0
+ code_in5 code_in4 code_in3 code_in2 code_in1 code_in0 delay1 delay0 lead2 lead1 lead0 tx valid cal_done code5 code4 code3 code2 code1 code0
aclock [clk] [clkd] rx_channel_in
xchannel vdd vss rx_a rx_b out_p out_n iref clkd rst_n rate len1 len0 cal_en votes1 votes0
+ code_in5 code_in4 code_in3 code_in2 code_in1 code_in0 delay1 delay0 lead2 lead1 lead0 tx valid cal_done code5 code4 code3 code2 code1 code0
+ rx_channel_digital_clock
.ends rx_channel

* the channel with clk as a digital net. every deck but the channel row's drives it from an XSPICE clock,
* because each edge of an analog clock is a breakpoint of the whole circuit, which took the channel bench
* nine times the time points (doc/sim_accuracy.rst)
.subckt rx_channel_digital_clock vdd vss rx_a rx_b out_p out_n iref clk rst_n rate len1 len0 cal_en votes1 votes0
+ code_in5 code_in4 code_in3 code_in2 code_in1 code_in0 delay1 delay0 lead2 lead1 lead0 tx valid cal_done code5 code4 code3 code2 code1 code0

* bias and references
xbias vdd vss iref ib_ca ib_buf ib_int ib_cana ib_canb vcm vmid rx_bias

* pin bias, 1 Mohm to vss in five 200 kohm sections
xra1 rx_a ra1 vss sky130_fd_pr__res_high_po w=0.35 l=200
xra2 ra1 ra2 vss sky130_fd_pr__res_high_po w=0.35 l=200
xra3 ra2 ra3 vss sky130_fd_pr__res_high_po w=0.35 l=200
xra4 ra3 ra4 vss sky130_fd_pr__res_high_po w=0.35 l=200
xra5 ra4 vss vss sky130_fd_pr__res_high_po w=0.35 l=200
xrb1 rx_b rb1 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrb2 rb1 rb2 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrb3 rb2 rb3 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrb4 rb3 rb4 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrb5 rb4 vss vss sky130_fd_pr__res_high_po w=0.35 l=200

* cancellation arrays at the pins
xcana vdd vss rx_a cph bits_a4 bits_a3 bits_a2 bits_a1 bits_a0 half_a ib_cana rx_cancel
xcanb vdd vss rx_b cph bits_b4 bits_b3 bits_b2 bits_b1 bits_b0 half_b ib_canb rx_cancel

* signal path
xfrontend vdd vss rx_a rx_b ca_a ca_b vcm ib_ca rx_frontend
xbuffer vdd vss ca_a ca_b buf_a buf_b vcm ib_buf rx_buffer
* the buffer's outputs cross into the integrator so that a touch on line b integrates upwards
xintegrator vdd vss buf_b buf_a out_p out_n vcm vmid ib_int chop int_rst int_os int_cal int_hold lead2 lead1 lead0 rx_integrator
xcomparator vdd vss out_p out_n cmp_clk cmp rx_comparator

* controller: the Yosys netlist of rtl/rx_controller.sv as XSPICE gates. ngspice steps its
* event-driven simulation back with the analog one, which a d_cosim co-simulation cannot do: that lost or
* gained clk cycles whenever an analog step held more than one clk edge (doc/failures/channel.md).
xcontroller clk rst_nd rated len0d len1d cal_end votes0d votes1d
+ code_in0d code_in1d code_in2d code_in3d code_in4d code_in5d delay0d delay1d cmpd
+ txd chopd cphd int_rstd int_osd int_cald int_holdd cmp_clkd
+ bits_a0d bits_a1d bits_a2d bits_a3d bits_a4d half_ad
+ bits_b0d bits_b1d bits_b2d bits_b3d bits_b4d half_bd
+ validd cal_doned code0d code1d code2d code3d code4d code5d rx_controller_gates

* bridges: inputs at half supply, outputs with 2 ns edges into the leaves' own inverters
ain [rst_n rate len1 len0 cal_en votes1 votes0 code_in0 code_in1 code_in2 code_in3 code_in4 code_in5 delay1 delay0 cmp]
+ [rst_nd rated len1d len0d cal_end votes1d votes0d code_in0d code_in1d code_in2d code_in3d code_in4d code_in5d
+ delay1d delay0d cmpd]
+ rx_channel_in
aout [txd chopd cphd int_rstd int_osd int_cald int_holdd cmp_clkd
+ bits_a0d bits_a1d bits_a2d bits_a3d bits_a4d half_ad bits_b0d bits_b1d bits_b2d bits_b3d bits_b4d half_bd
+ validd cal_doned code0d code1d code2d code3d code4d code5d]
+ [tx chop cph int_rst int_os int_cal int_hold cmp_clk
+ bits_a0 bits_a1 bits_a2 bits_a3 bits_a4 half_a bits_b0 bits_b1 bits_b2 bits_b3 bits_b4 half_b
+ valid cal_done code0 code1 code2 code3 code4 code5]
+ rx_channel_out
.model rx_channel_out dac_bridge out_low=0 out_high={vdd} t_rise=2n t_fall=2n

.ends rx_channel_digital_clock
