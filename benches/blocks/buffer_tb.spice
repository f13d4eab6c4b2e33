rx_buffer block bench: 10 mV differential step and ac response into the integrator load

.param rload=410k

x1 vdd 0 in_a in_b out_a out_b vcm_leaf ib rx_buffer

vdd vdd 0 {vdd}
iib 0 ib 5u
vcm vcm 0 {vdd/3}
vcm_leaf vcm_leaf vcm dc 0 ac 0
vina in_a vcm dc 0 ac 0.5 pulse(0 5m 100n 5n 5n 1u 2u)
vinb in_b vcm dc 0 ac -0.5 pulse(0 -5m 100n 5n 5n 1u 2u)

* integrator input resistors into a virtual ground at vcm
rla out_a vcm {rload}
rlb out_b vcm {rload}
cla out_a 0 200f
clb out_b 0 200f

.control
save out_a out_b in_a in_b vdd#branch x1.vc x1.nr

* operating point and saturation margin
op
let idd_ua = -i(vdd)*1e6
let out_offset_mv = (v(out_a)-v(out_b))*1e3
let input_offset_mv = out_offset_mv/11
let margin_mv = 1e4
foreach dev mb2 mt m1a m1b m5a m5b m6 m7a m7b mst ms1a ms1b mjb mjt mj1 mj2 mrt
  let m = (@m.x1.x{$dev}.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.x1.x{$dev}.msky130_fd_pr__pfet_01v8_lvt[vdsat])*1e3
  if m < margin_mv
    let margin_mv = m
    set worst = $dev
  end
end
foreach dev mb0 mb1 m3a m3b m4a m4b m8a m8b mn1 mn2 mn3 mnjb
  let m = (@m.x1.x{$dev}.msky130_fd_pr__nfet_01v8[vds] - @m.x1.x{$dev}.msky130_fd_pr__nfet_01v8[vdsat])*1e3
  if m < margin_mv
    let margin_mv = m
    set worst = $dev
  end
end
echo "idd_ua = $&idd_ua"
echo "out_offset_mv = $&out_offset_mv"
echo "input_offset_mv = $&input_offset_mv"
echo "margin_mv = $&margin_mv"
echo "worst device: $worst"
let servo_vc_mv = (v(x1.vc)-v(x1.nr))*1e3
echo "servo_vc_mv = $&servo_vc_mv"

* differential and common-mode ac, then the step, into each load
foreach rl 410k 51k
  alterparam rload = $rl
  reset
  alter vina ac = 0.5
  alter vinb ac = -0.5
  alter vcm_leaf ac = 0
  ac dec 40 10 1g
  let hmag = mag(v(out_a)-v(out_b))
  * gain and loop gain are read at the tx frequency, because the offset servo removes the low end
  let gain = 0
  meas ac gain find hmag at=400k
  let g3 = gain/sqrt(2)
  let hid = -10*(1+j(2*pi*frequency*40k*300f))/(1+j(2*pi*frequency*400k*30f))
  let tl = (v(out_a)-v(out_b))/(hid-(v(out_a)-v(out_b)))
  let tmag = mag(tl)
  let tph = 180/pi*ph(tl)
  let bw = 0
  let fc = 0
  let tpc = 0
  let hp = 0
  meas ac hp when hmag=g3 rise=1
  meas ac bw when hmag=g3 fall=1
  meas ac fc when tmag=1 fall=1
  meas ac tpc find tph at=fc
  let bw_mhz = bw/1e6
  let dm_pm_deg = 180 + tpc
  let lg = 0
  meas ac lg find tmag at=400k
  let lg_db = 20*log10(lg)
  let servo_khz = hp/1e3
  echo "gain_$rl = $&gain"
  echo "loop_gain_db_$rl = $&lg_db"
  echo "bw_mhz_$rl = $&bw_mhz"
  echo "servo_khz_$rl = $&servo_khz"
  echo "dm_pm_deg_$rl = $&dm_pm_deg"

  alter vina ac = 0
  alter vinb ac = 0
  alter vcm_leaf ac = 1
  ac dec 40 10 1g
  let hc = (v(out_a)+v(out_b))/2
  let tc = hc/(1-hc)
  let tcmag = mag(tc)
  let tcph = 180/pi*cph(tc)
  let fcc = 0
  let tcpc = 0
  meas ac fcc when tcmag=1 fall=1
  meas ac tcpc find tcph at=fcc
  let cm_pm_deg = 180 + tcpc
  echo "cm_pm_deg_$rl = $&cm_pm_deg"

  tran 0.1n 1.1u
  let vd = v(out_a)-v(out_b)
  let v0 = 0
  let v1 = 0
  meas tran v0 find vd at=95n
  meas tran v1 find vd at=1.09u
  let step_gain = (v1-v0)/10m
  let lo = v0 + 0.1*(v1-v0)
  let hi = v0 + 0.9*(v1-v0)
  let t10 = 0
  let t90 = 0
  meas tran t10 when vd=lo cross=1
  meas tran t90 when vd=hi cross=1
  let rise_ns = (t90-t10)*1e9
  echo "step_gain_$rl = $&step_gain"
  echo "rise_ns_$rl = $&rise_ns"
end
.endc
.end
