nisrx power, logic part: the controller as kit standard cells over one 400 kHz Tx period after reset
* the settings of the analog part (rate 1, len 0, cal_en 0, code 0, votes 0, delay 3); cmp is held
* low because cal_en 0 leaves it unread
.include build/stdcell/kit_cells.spice
.include build/stdcell/rx_controller.spice

vlogic vlogic 0 {vdd}
vload vload 0 {vdd}
vhigh high 0 {vdd}
vrst rst_n 0 pwl(0 0 100n 0 102n {vdd})

* the 2 ns edges stand in for the host's clock driver; the netlist's own root and leaf clkbuf_16
* carry the clock to the flip-flops. The rising ramp has a corner every 0.1 ns over its second half,
* where the flip-flops switch, because each corner is a breakpoint after which ngspice restarts with
* a short first-order step. Without them the steps grew to 0.5 ns across the edge, longer than the
* flip-flops' hold margin, and the phase counter lost or gained counts.
vclock clk 0 pwl(0 {vdd} 2n 0 19.531n 0 20.531n {0.50*vdd} 20.631n {0.55*vdd} 20.731n {0.60*vdd} 20.831n {0.65*vdd} 20.931n {0.70*vdd} 21.031n {0.75*vdd} 21.131n {0.80*vdd} 21.231n {0.85*vdd} 21.331n {0.90*vdd} 21.431n {0.95*vdd} 21.531n {vdd} 39.0625n {vdd}) r=0

xcontroller vlogic 0 clk rst_n high 0 0 0 0 0 0 0 0 0 0 0 high high 0
+ tx chop cph int_rst int_os int_cal int_hold cmp_clk bits_a4 bits_a3 bits_a2 bits_a1 bits_a0 half_a
+ bits_b4 bits_b3 bits_b2 bits_b1 bits_b0 half_b valid cal_done code5 code4 code3 code2 code1 code0
+ rx_controller_cells

* every output drives one inverter like a leaf's input inverter; the leaves draw their own current
* from vdd in the analog part, so these have a supply of their own that is not counted
.subckt leaf_input in vload
xn out in 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xp out in vload vload sky130_fd_pr__pfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends leaf_input
xl1 tx vload leaf_input
xl2 chop vload leaf_input
xl3 cph vload leaf_input
xl4 int_rst vload leaf_input
xl5 int_os vload leaf_input
xl6 int_cal vload leaf_input
xl7 int_hold vload leaf_input
xl8 cmp_clk vload leaf_input
xl9 bits_a4 vload leaf_input
xl10 bits_a3 vload leaf_input
xl11 bits_a2 vload leaf_input
xl12 bits_a1 vload leaf_input
xl13 bits_a0 vload leaf_input
xl14 half_a vload leaf_input
xl15 bits_b4 vload leaf_input
xl16 bits_b3 vload leaf_input
xl17 bits_b2 vload leaf_input
xl18 bits_b1 vload leaf_input
xl19 bits_b0 vload leaf_input
xl20 half_b vload leaf_input
xl21 valid vload leaf_input
xl22 cal_done vload leaf_input
xl23 code5 vload leaf_input
xl24 code4 vload leaf_input
xl25 code3 vload leaf_input
xl26 code2 vload leaf_input
xl27 code1 vload leaf_input
xl28 code0 vload leaf_input

.option klu
.control
set wr_singlescale
set wr_vecnames
save clk tx chop vlogic vlogic#branch xcontroller.phase_0 xcontroller.phase_1 xcontroller.phase_2 xcontroller.phase_3 xcontroller.phase_4 xcontroller.phase_5 xcontroller.phase_6 xcontroller.phase_7
tran 10n 2.99u
meas tran tfirst when v(chop)=0.9 rise=1
meas tran tsecond when v(chop)=0.9 rise=2
meas tran supply avg i(vlogic) from=$&tfirst to=$&tsecond
meas tran rail avg v(vlogic) from=$&tfirst to=$&tsecond
let logic_uw = -1e6 * supply * rail
let period_ns = 1e9 * (tsecond - tfirst)
echo "logic_uw = $&logic_uw"
echo "period_ns = $&period_ns"
wrdata power_logic.txt clk tx chop xcontroller.phase_0 xcontroller.phase_1 xcontroller.phase_2 xcontroller.phase_3 xcontroller.phase_4 xcontroller.phase_5 xcontroller.phase_6 xcontroller.phase_7
.endc
.end
