rx_frontend block bench: operating point, charge step, loop gain
x1 vdd_ca 0 rx_a rx_b out_a out_b vcm ib rx_frontend

* supply and bias
vdd vdd 0 {vdd}
vmeas vdd vdd_ca 0
iib vdd ib 5u
vcm vcm 0 dc {vdd/3} ac 0
vcml vcml 0 {vdd/3}

* electrodes
va sa 0 dc 0 ac 0 pwl(0 0 100n 0 120n 0.5m)
vb sb 0 dc 0 ac 0 pwl(0 0 100n 0 120n -0.5m)
rla sa rx_a 3k
rlb sb rx_b 3k
cla rx_a 0 1n
clb rx_b 0 1n

* rx_buffer inputs
rba out_a vcml 40k
rbb out_b vcml 40k
cba out_a 0 100f
cbb out_b 0 100f

* loop-gain probes
iia 0 out_a dc 0 ac 0
iib2 0 out_b dc 0 ac 0

.control
set noglob
op
let idd_ua = i(vmeas) * 1e6
let offset_mv = (v(out_a) - v(out_b)) * 1e3
let cm_error_mv = ((v(out_a) + v(out_b)) / 2 - v(vcm)) * 1e3
echo "idd_ua = $&idd_ua"
echo "offset_mv = $&offset_mv"
echo "cm_error_mv = $&cm_error_mv"

* device margins need the schematic's device names, which the extracted core renumbers;
* ca_loop prints them with signoff sim --schematic
print v(out_a) v(out_b) v(x1.ina) v(x1.fa) v(x1.pa) v(x1.tail) v(x1.vncas) v(x1.vpcas) v(x1.vbp) v(ib) v(x1.vcmfb) v(x1.cms)

* charge step
save out_a out_b rx_a rx_b
tran 1n 2.2u
let vdiff = v(out_a) - v(out_b)
let vpin = v(rx_a) - v(rx_b)
meas tran vdiff0 avg vdiff from=50n to=100n
meas tran vpin0 find vpin at=100n
meas tran vpin1 find vpin at=2.1u
meas tran area_raw integ vdiff from=100n to=2.1u
meas tran vmin min vdiff from=100n to=2.1u
let area_vs = area_raw - vdiff0 * 2u
let area_ideal_vs = -4p * 200k * 1m
let area_pin_vs = -4p * 200k * (vpin1 - vpin0)
let area_ratio = area_vs / area_pin_vs
let peak_mv = (vdiff0 - vmin) * 1e3
echo "area_vs = $&area_vs"
echo "area_ideal_vs = $&area_ideal_vs"
echo "area_pin_vs = $&area_pin_vs"
echo "area_ratio = $&area_ratio"
echo "peak_mv = $&peak_mv"

* differential loop gain from two runs
save out_a out_b x1.ina x1.inb x1.cms vcm
alter @va[acmag] = 0.5
alter @vb[acmag] = 0.5
alter @vb[acphase] = 180
ac dec 20 1k 10g
alter @va[acmag] = 0
alter @vb[acmag] = 0
alter @iia[acmag] = 0.5
alter @iib2[acmag] = 0.5
alter @iib2[acphase] = 180
ac dec 20 1k 10g
let gain = -(ac1.v(out_a) - ac1.v(out_b)) / (ac1.v(x1.ina) - ac1.v(x1.inb))
let beta = (v(x1.ina) - v(x1.inb)) / (v(out_a) - v(out_b))
let tdm = gain * beta
let tdm_db = db(tdm)
let tdm_ph = 180 / pi * cph(tdm)
meas ac dm_fc_hz when tdm_db=0 fall=last
meas ac dm_ph find tdm_ph at=dm_fc_hz
let dm_pm_deg = 180 + dm_ph
let dm_dc_db = tdm_db[0]
let dm_fc_mhz = dm_fc_hz / 1e6
echo "dm_fc_mhz = $&dm_fc_mhz"
echo "dm_pm_deg = $&dm_pm_deg"
echo "dm_dc_db = $&dm_dc_db"

* common-mode loop gain from the vcm pin
alter @iia[acmag] = 0
alter @iib2[acmag] = 0
alter @vcm[acmag] = 1
ac dec 20 1k 10g
let tcm = v(x1.cms) / (v(vcm) - v(x1.cms))
let tcm_db = db(tcm)
let tcm_ph = 180 / pi * cph(tcm)
meas ac cm_fc_hz when tcm_db=0 fall=last
meas ac cm_ph find tcm_ph at=cm_fc_hz
let cm_pm_deg = 180 + cm_ph
let cm_dc_db = tcm_db[0]
let cm_fc_mhz = cm_fc_hz / 1e6
echo "cm_fc_mhz = $&cm_fc_mhz"
echo "cm_pm_deg = $&cm_pm_deg"
echo "cm_dc_db = $&cm_dc_db"
.endc
.end
