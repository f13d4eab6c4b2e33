nisrx noise: input-referred noise at the rx electrode, 32-period window (.noise estimate)
* ngspice has no periodic noise analysis, so the clocked channel is estimated from three .noise runs
* in states with a defined operating point, weighted by tools/noise_window.py:
*   ahead   the current into the integrator's input network, times rint (chopped window)
*   behind  rint and the integrator amplifier, in the offset-sampling state (plain window)
*   frozen  the charge on coff's amplifier-side node at the end of offset sampling (held for the
*           whole window): the voltage across coff plus the share of ga's own capacitance
* the panel's resistors are noiseless, tx is held low and the control lines are static.
* the signal gain is the ahead plane's demodulated response to a 400 kHz electrode square wave, so the
* referral carries the settling of the real frame. the settled .ac gain is printed beside it.
.param lead=2
.option sparse itl1=1000 itl6=500
.include benches/panel.spice

vdd vdd 0 {vdd}
iref vdd iref 5u
xbias vdd 0 iref ib_ca ib_buf ib_int ib_cana ib_canb vcm vmid rx_bias

vtx txl 0 0
xpanel txl 0 line_a line_b panel
* series sources between line and pin carry the signal of the gain run
vsiga line_a rx_a dc 0 ac 0.5 pulse(-0.25m 0.25m 0 20n 20n 1.23u 2.5u)
vsigb line_b rx_b dc 0 ac -0.5 pulse(0.25m -0.25m 0 20n 20n 1.23u 2.5u)
* demodulation reference, three clk cycles after each edge; it drives nothing
vchop chopref 0 pulse(0 1 117.19n 1n 1n 1.249u 2.5u)
xra1 rx_a ra1 0 sky130_fd_pr__res_high_po w=0.35 l=200
xra2 ra1 ra2 0 sky130_fd_pr__res_high_po w=0.35 l=200
xra3 ra2 ra3 0 sky130_fd_pr__res_high_po w=0.35 l=200
xra4 ra3 ra4 0 sky130_fd_pr__res_high_po w=0.35 l=200
xra5 ra4 0 0 sky130_fd_pr__res_high_po w=0.35 l=200
xrb1 rx_b rb1 0 sky130_fd_pr__res_high_po w=0.35 l=200
xrb2 rb1 rb2 0 sky130_fd_pr__res_high_po w=0.35 l=200
xrb3 rb2 rb3 0 sky130_fd_pr__res_high_po w=0.35 l=200
xrb4 rb3 rb4 0 sky130_fd_pr__res_high_po w=0.35 l=200
xrb5 rb4 0 0 sky130_fd_pr__res_high_po w=0.35 l=200

* the cancellation arrays idle at code 0
xcana vdd 0 rx_a 0 0 0 0 0 0 0 ib_cana rx_cancel
xcanb vdd 0 rx_b 0 0 0 0 0 0 0 ib_canb rx_cancel

xfrontend vdd 0 rx_a rx_b ca_a ca_b vcm ib_ca rx_frontend
xbuffer vdd 0 ca_a ca_b buf_a buf_b vcm ib_buf rx_buffer

* integrating load for the ahead run: the integrator's input network into a virtual ground at vcm,
* rint with the lead branch beside it, its capacitor the total of the lead setting, read as current times rint
.param clead={100f + 50f*lead}
.param wlead={sqrt(clead/100f)*6.9}
xrinta buf_a ia 0 sky130_fd_pr__res_high_po w=0.35 l=410
xrleada buf_a la 0 sky130_fd_pr__res_high_po w=0.35 l=599
xcleada la ia sky130_fd_pr__cap_mim_m3_1 w={wlead} l={wlead}
vprobea ia vcm 0
hloada current_a 0 vprobea 410k
xrintb buf_b ib 0 sky130_fd_pr__res_high_po w=0.35 l=410
xrleadb buf_b lb 0 sky130_fd_pr__res_high_po w=0.35 l=599
xcleadb lb ib sky130_fd_pr__cap_mim_m3_1 w={wlead} l={wlead}
vprobeb ib vcm 0
hloadb current_b 0 vprobeb 410k

* integrator in offset sampling, its inputs at vcm
vrst int_rst 0 {vdd}
vos int_os 0 {vdd}
vcal int_cal 0 0
vhold int_hold 0 0
vchopint chop 0 0
vlead2 lead2 0 {vdd*floor(lead/4)}
vlead1 lead1 0 {vdd*(floor(lead/2)-2*floor(lead/4))}
vlead0 lead0 0 {vdd*(lead-2*floor(lead/2))}
xintegrator vdd 0 vcm vcm out_p out_n vcm vmid ib_int chop int_rst int_os int_cal int_hold lead2 lead1 lead0 rx_integrator
xcomparator vdd 0 out_p out_n 0 cmp rx_comparator

* frozen error seen from the summing node: v(ga) - v(sa) plus cp/coff times v(ga) per side, with cp the gate,
* switch and wire capacitance at ga. the second source's gain is set from the operating point.
efsa fsa 0 xintegrator.ga xintegrator.sa 1
efsb fsb 0 xintegrator.gb xintegrator.sb 1
efrozena frozen_a fsa xintegrator.ga 0 0
efrozenb frozen_b fsb xintegrator.gb 0 0

.control
op

* cp at ga: input gate, offset-switch junctions and overlaps, wire load
let cgate = @m.xintegrator.xm1a.msky130_fd_pr__nfet_01v8_lvt[cgg]
let cnsw = @m.xintegrator.xmnosa.msky130_fd_pr__nfet_01v8_lvt[cdb] + @m.xintegrator.xmnosa.msky130_fd_pr__nfet_01v8_lvt[cgd]
let cpsw = @m.xintegrator.xmposa.msky130_fd_pr__pfet_01v8_lvt[cdb] + @m.xintegrator.xmposa.msky130_fd_pr__pfet_01v8_lvt[cgd]
let cp = abs(cgate) + abs(cnsw) + abs(cpsw) + 5f
let coff = @c.xintegrator.xcoa.c1[capacitance]
let cp_over_coff = cp / coff
let cp_ff = cp * 1e15
echo "cp_ff = $&cp_ff"
echo "cp_over_coff = $&cp_over_coff"
alter efrozena gain = cp_over_coff
alter efrozenb gain = cp_over_coff
let frozen_gain = @efrozenb[gain]
echo "frozen_gain = $&frozen_gain"
* each noise run leaves a spectrum plot and a totals plot: noise1, noise3, noise5 and noise7 are the spectra
noise v(current_a,current_b) vsiga dec 20 1 1g
noise v(xintegrator.ya,xintegrator.yb) vsiga dec 20 1 1g
noise v(out_p,out_n) vsiga dec 20 1 1g
noise v(frozen_a,frozen_b) vsiga dec 20 1 1g
setplot noise1
wrdata ahead.txt onoise_spectrum
setplot noise5
let behind = sqrt(onoise_spectrum^2 + noise3.onoise_spectrum^2)
wrdata behind.txt behind
setplot noise7
wrdata frozen.txt onoise_spectrum
ac dec 10 10 1g
let gain = mag(v(current_a) - v(current_b))
wrdata gain.txt gain

* 400 kHz gain: 1 mV differential step per edge, 8 periods after 2
save current_a current_b chopref
tran 5n 25.2u
let sign = 2 * (v(chopref) gt 0.5) - 1
let demod = sign * (v(current_a) - v(current_b))
meas tran window integ demod from=5.11719u to=25.11719u
let gain400 = abs(window) / (2 * 8 * 1m)
echo "$&gain400" > gain400.txt
.endc
.end
