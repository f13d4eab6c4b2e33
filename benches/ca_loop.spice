nisrx ca_loop: charge amplifier loop gains with rx_buffer and the integrator's input network as load
* loop gains are taken from the block's ports only (a voltage at rx and vcm, a current into the
* outputs), with inner nets read as probes, so the same deck runs on the extracted netlist

vdd vdd 0 {vdd}
vmeas vdd vdd_ca 0
iref vdd iref 5u
xbias vdd 0 iref ib_ca ib_buf ib_int ib_cana ib_canb vcm vmid rx_bias

* electrodes: line resistance and capacitance, pad, pin bias
va sa 0 dc 0 ac 0
vb sb 0 dc 0 ac 0
rla sa rx_a 3k
rlb sb rx_b 3k
cla rx_a 0 1n
clb rx_b 0 1n
cpa rx_a 0 1p
cpb rx_b 0 1p

* common-mode excitation in series with the vcm pin
vcmx vcm vcm_ca dc 0 ac 0
x1 vdd_ca 0 rx_a rx_b ca_a ca_b vcm_ca ib_ca rx_frontend

* differential excitation into the outputs
iia 0 ca_a dc 0 ac 0
iib 0 ca_b dc 0 ac 0

xbuffer vdd 0 ca_a ca_b buf_a buf_b vcm ib_buf rx_buffer

* integrator input network into a virtual ground at vcm, as in rx_integrator at lead setting 1 (200 fF)
xrinta buf_a ia 0 sky130_fd_pr__res_high_po w=0.35 l=410
xrleada buf_a la 0 sky130_fd_pr__res_high_po w=0.35 l=599
xcleada la ia sky130_fd_pr__cap_mim_m3_1 w=9.75 l=9.75
vgnda ia vcm 0
xrintb buf_b ib 0 sky130_fd_pr__res_high_po w=0.35 l=410
xrleadb buf_b lb 0 sky130_fd_pr__res_high_po w=0.35 l=599
xcleadb lb ib sky130_fd_pr__cap_mim_m3_1 w=9.75 l=9.75
vgndb ib vcm 0

.control
set noglob
op
let idd_ua = i(vmeas) * 1e6
let cm_error_mv = ((v(ca_a) + v(ca_b)) / 2 - v(vcm)) * 1e3
let cms_error_mv = (v(x1.cms) - v(vcm)) * 1e3
echo "idd_ua = $&idd_ua"
echo "cm_error_mv = $&cm_error_mv"
echo "cms_error_mv = $&cms_error_mv"

let vcmfb_v = v(x1.vcmfb)
echo "vcmfb_v = $&vcmfb_v"

* differential loop: drive from the electrodes, then a current into the outputs
save ca_a ca_b x1.ina x1.inb x1.cms vcm vcm_ca
alter @va[acmag] = 0.5
alter @vb[acmag] = 0.5
alter @vb[acphase] = 180
ac dec 40 10k 2g
alter @va[acmag] = 0
alter @vb[acmag] = 0
alter @iia[acmag] = 0.5
alter @iib[acmag] = 0.5
alter @iib[acphase] = 180
ac dec 40 10k 2g
let gain = -(ac1.v(ca_a) - ac1.v(ca_b)) / (ac1.v(x1.ina) - ac1.v(x1.inb))
let beta = (v(x1.ina) - v(x1.inb)) / (v(ca_a) - v(ca_b))
let tdm = gain * beta
let tdm_db = db(tdm)
let tdm_ph = 180 / pi * cph(tdm)
meas ac dm_fc_hz when tdm_db=0 fall=last
meas ac dm_ph find tdm_ph at=dm_fc_hz
if dm_fc_hz < 1e4
  echo "error: no differential crossover"
  quit 1
end
let dm_pm_deg = 180 + dm_ph - 360 * ceil(dm_ph / 360)
let dm_fc_mhz = dm_fc_hz / 1e6
let dm_dc_db = tdm_db[0]
echo "dm_fc_mhz = $&dm_fc_mhz"
echo "dm_pm_deg = $&dm_pm_deg"
echo "dm_dc_db = $&dm_dc_db"

* feedback zero from the same run, where beta is sqrt(2) above its high-frequency value
let bmag = mag(beta)
let bhf = bmag[length(bmag) - 1]
let bzero = bhf * sqrt(2)
meas ac fz_hz when bmag=bzero fall=last
let fz_mhz = fz_hz / 1e6
let dm_fc_over_fz = dm_fc_hz / fz_hz
echo "fz_mhz = $&fz_mhz"
echo "dm_fc_over_fz = $&dm_fc_over_fz"

* common-mode loop: the error pair compares cms with the vcm pin, so cms / (vcm - cms) is the loop gain
alter @iia[acmag] = 0
alter @iib[acmag] = 0
alter @vcmx[acmag] = 1
ac dec 40 10k 2g
let tcm = v(x1.cms) / (v(vcm_ca) - v(x1.cms))
let tcm_db = db(tcm)
let tcm_ph = 180 / pi * cph(tcm)
meas ac cm_fc_hz when tcm_db=0 fall=last
meas ac cm_ph find tcm_ph at=cm_fc_hz
if cm_fc_hz < 1e4
  echo "error: no common-mode crossover"
  quit 1
end
let cm_pm_deg = 180 + cm_ph - 360 * ceil(cm_ph / 360)
let cm_fc_mhz = cm_fc_hz / 1e6
let cm_dc_db = tcm_db[0]
echo "cm_fc_mhz = $&cm_fc_mhz"
echo "cm_pm_deg = $&cm_pm_deg"
echo "cm_dc_db = $&cm_dc_db"
.endc
.end
