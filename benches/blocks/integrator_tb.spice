rx_integrator block bench: one frame of offset sampling, chopped integration and hold

.param tint=2.539u
.param thalf=1.25u
.param vsig=10m
.param calon=0
.param late=0

x1 vdd 0 in_a in_b out_p out_n vcm vmid ib chop rst os cal hold 0 vdd 0 rx_integrator

vdd vdd 0 {vdd}
iib 0 ib 5u
vcm vcm 0 {vdd/3}
vmid vmid 0 {vdd/2}

* kit references for the ideal slope at this corner: one Rint unit and Cint
xrref rref 0 0 sky130_fd_pr__res_high_po W=0.35 L=50.54
irref 0 rref 1u
xcref cref 0 sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03 MF=8 m=8
vcref cref 0 dc 0 ac 1

* demodulated input is +vsig, one trapezoid per chopper phase. it returns to vcm well before
* each edge, because the zero branch would put the charge of a step at an edge into either phase.
.param gap=300n ramp=50n
.param width={thalf-2*gap-2*ramp}
vina1 in_a na pulse(0 {(1-late)*vsig/2*thalf/(width+ramp)} {tint+gap} {ramp} {ramp} {width} {2*thalf})
vina2 na ma pulse(0 {-(1-late)*vsig/2*thalf/(width+ramp)} {tint+thalf+gap} {ramp} {ramp} {width} {2*thalf})
vinb1 in_b nb pulse(0 {-(1-late)*vsig/2*thalf/(width+ramp)} {tint+gap} {ramp} {ramp} {width} {2*thalf})
vinb2 nb mb pulse(0 {(1-late)*vsig/2*thalf/(width+ramp)} {tint+thalf+gap} {ramp} {ramp} {width} {2*thalf})

* late input for the lead check: a square wave that flips 400 ns after each chopper edge,
* so every phase ends on a different level than it starts and the zero branch carries charge
.param delay=400n
vina3 ma vcm pulse({-late*vsig/2} {late*vsig/2} {tint+delay} 2n 2n {thalf-2n} {2*thalf})
vinb3 mb vcm pulse({late*vsig/2} {-late*vsig/2} {tint+delay} 2n 2n {thalf-2n} {2*thalf})

* controller: rst and os together for one Tx period, os drops one clk cycle first
vrst rst 0 pulse({vdd} 0 {tint} 2n 2n 1 2)
vos os 0 pulse({vdd} 0 {tint-39n} 2n 2n 1 2)
vchop chop 0 pulse(0 {vdd} {tint+thalf} 2n 2n {thalf-2n} {2*thalf})
vhold hold 0 pulse(0 {vdd} {tint+8*thalf} 2n 2n 1 2)
vcal cal 0 {calon*vdd}

.control
save out_p out_n rref vdd#branch vcref#branch

* operating point in the reset state
op
set runit = "$&v(rref)"
let margin_mv = 1e4
foreach dev m4a m4b m3a m3b m8a m8b
  let m = (@m.x1.x{$dev}.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.x1.x{$dev}.msky130_fd_pr__pfet_01v8_lvt[vdsat])*1e3
  if m < margin_mv
    let margin_mv = m
    set worst = $dev
  end
end
foreach dev m1a m1b m7a m7b
  let m = (@m.x1.x{$dev}.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.x1.x{$dev}.msky130_fd_pr__nfet_01v8_lvt[vdsat])*1e3
  if m < margin_mv
    let margin_mv = m
    set worst = $dev
  end
end
foreach dev mb0 mt m2a m2b m5a m5b m6
  let m = (@m.x1.x{$dev}.msky130_fd_pr__nfet_01v8[vds] - @m.x1.x{$dev}.msky130_fd_pr__nfet_01v8[vdsat])*1e3
  if m < margin_mv
    let margin_mv = m
    set worst = $dev
  end
end
echo "margin_mv = $&margin_mv"
echo "worst device: $worst"
ac lin 1 1meg 1meg
let cint = mag(i(vcref))/(2*pi*1meg)
let ideal_kit = 10m*10u/(8*$runit/1u*cint)*1e3
set ideal_kit = "$&ideal_kit"

* normal frame: 10 us of integration, then 2.5 us of hold
tran 2n 15.1u
let vd = v(out_p)-v(out_n)
let vc = (v(out_p)+v(out_n))/2
let ir = 0
let v0 = 0
let v1 = 0
let v2 = 0
let vq = 0
let cm = 0
meas tran ir avg vdd#branch from=4u to=12u
meas tran v0 find vd at=2.5u
meas tran vq find vd at=5.039u
meas tran v1 find vd at=12.6u
meas tran v2 find vd at=15.1u
meas tran cm find vc at=12.6u
let idd_ua = -ir*1e6
let ideal_mv = 10m*10u/(410k*2p)*1e3
let ideal_kit_mv = $ideal_kit
let out_mv = (v1-v0)*1e3
let gain_error_pct = 100*(out_mv/ideal_kit_mv-1)
let droop_mv = (v2-v1)*1e3
let out_cm_mv = cm*1e3
let first = vq-v0
set first = "$&first"
echo "idd_ua = $&idd_ua"
echo "out_mv = $&out_mv"
echo "ideal_mv = $&ideal_mv"
echo "ideal_kit_mv = $&ideal_kit_mv"
echo "gain_error_pct = $&gain_error_pct"
echo "droop_mv = $&droop_mv"
echo "out_cm_mv = $&out_cm_mv"

* calibration: Cint/8 over the first Tx period
alterparam calon = 1
reset
tran 2n 5.1u
let vd = v(out_p)-v(out_n)
let c0 = 0
let c1 = 0
meas tran c0 find vd at=2.5u
meas tran c1 find vd at=5.039u
let cal_ratio = (c1-c0)/$first
echo "cal_ratio = $&cal_ratio"
set cal_ratio = "$&cal_ratio"

* lead check: the calibration ratio for the late input must match the one above,
* which holds only if calibration leaves the input network as it is
alterparam late = 1
alterparam calon = 0
reset
tran 2n 5.1u
let vd = v(out_p)-v(out_n)
let l0 = 0
let l1 = 0
meas tran l0 find vd at=2.5u
meas tran l1 find vd at=5.039u
let late_first = l1-l0
set late_first = "$&late_first"
alterparam calon = 1
reset
tran 2n 5.1u
let vd = v(out_p)-v(out_n)
meas tran l0 find vd at=2.5u
meas tran l1 find vd at=5.039u
let late_ratio = (l1-l0)/$late_first
let lead_scaling_pct = 100*(late_ratio/$cal_ratio - 1)
echo "late_ratio = $&late_ratio"
echo "lead_scaling_pct = $&lead_scaling_pct"
alterparam late = 0

* swing: input scaled by the kit Rint*Cint so that each side ramps by 0.5 V, then 0.6 V
alterparam calon = 0
foreach target 500 600
  let vswing = 10m*2*$target/$ideal_kit
  alterparam vsig = $&vswing
  reset
  tran 2n 12.6u
  let vd = v(out_p)-v(out_n)
  let w0 = 0
  let w1 = 0
  let w3 = 0
  let w4 = 0
  meas tran w0 find vd at=2.5u
  meas tran w1 find vd at=5.039u
  meas tran w3 find vd at=10.039u
  meas tran w4 find vd at=12.539u
  let swing_mv = (w4-w0)/2*1e3
  let linearity_pct = 100*((w4-w3)/(w1-w0)-1)
  echo "swing{$target}_mv = $&swing_mv"
  echo "swing{$target}_linearity_pct = $&linearity_pct"
end

* residual offset with no input
alterparam vsig = 0
reset
tran 2n 12.6u
let vd = v(out_p)-v(out_n)
let o1 = 0
let o2 = 0
meas tran o1 find vd at=2.64u
meas tran o2 find vd at=12.539u
let offset_mv = o1*1e3
let drift_mv = (o2-o1)*1e3
echo "offset_mv = $&offset_mv"
echo "drift_mv = $&drift_mv"
.endc
.end
