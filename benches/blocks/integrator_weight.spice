rx_integrator weighting of a fast pin charge against a slow far-end charge, frame against calibration

.param lead=2
.param tclk=39.0625n
.param thalf=1.25u
.param delay={3*tclk}
.param tint=3.1172u
.param cm=100f

.include benches/panel.spice

* source network: a panel line whose pin sees cin into a virtual ground, the pad, the array's plates
* and the pin bias, then the charge amplifier's rfb || cfb with its pole and the buffer's gain and poles
* (the model's typical values). cfar couples the tx drive to the far end, cpin the rail to the pin.
.subckt source drive out cfar=0 cpin=0
xline pin 0 drive panel_line cd=2p cm={cfar} pos=10
cinj drive pin {cpin}
carray pin 0 0.25p
rbias pin 0 1meg
cin pin vg 4.25p
vg vg 0 0
fca 0 ca vg 1
rfb ca 0 188k
cfb ca 0 300f
eca ca1 0 ca 0 1
rca ca1 ca2 1k
cca ca2 0 9.6p
ebuf b1 0 ca2 0 9.9
rb1 b1 b2 1k
cb2 b2 0 14.8p
eb2 b3 0 b2 0 1
rb3 b3 out 1k
cb3 out 0 9.7p
.ends

vdd vdd 0 {vdd}
vcm vcm 0 {vdd/3}
vmid vmid 0 {vdd/2}
vlead2 lead2 0 {vdd*floor(lead/4)}
vlead1 lead1 0 {vdd*(floor(lead/2)-2*floor(lead/4))}
vlead0 lead0 0 {vdd*(lead-2*floor(lead/2))}
vcalon calon 0 {vdd}

* tx: 20 ns edges through 200 ohm, the chopper 3 clk cycles later, the cancellation rail one cycle after
* the chopper with a 150 ns ramp. tx runs one period ahead of the integration, so that the line is periodic.
vtx tx 0 pulse(0 {vtx} {tint-delay-2*thalf} 20n 20n {thalf-20n} {2*thalf})
rtx tx txl 200
vrail rail 0 pulse(0 {vtx} {tint+tclk-2*thalf} 150n 150n {thalf-150n} {2*thalf})
vchop chop 0 pulse(0 {vdd} {tint-2*thalf} 2n 2n {thalf-2n} {2*thalf})
vrst rst 0 pwl(0 {vdd} {tint} {vdd} {tint+2n} 0)
vos os 0 pwl(0 {vdd} {tint-tclk} {vdd} {tint-tclk+2n} 0)
vhold hold 0 pwl(0 0 {tint+8*thalf} 0 {tint+8*thalf+2n} {vdd})

* equal charge from both, as much as the largest baseline that calibration cancels: cm at the far end
* from tx, and cm at the pin from the rail
xslow txl slow source cfar={cm}
xfast rail fast source cpin={cm}

* each waveform into a frame and a calibration integrator. the calibration pair keeps cal high through
* reset and offset sampling, as a calibration step does
einas inas vcm slow 0 0.5
einbs inbs vcm slow 0 -0.5
einaf inaf vcm fast 0 0.5
einbf inbf vcm fast 0 -0.5
iib1 0 ib1 5u
iib2 0 ib2 5u
iib3 0 ib3 5u
iib4 0 ib4 5u
xframes vdd 0 inas inbs ps ns vcm vmid ib1 chop rst os 0 hold lead2 lead1 lead0 rx_integrator
xframef vdd 0 inaf inbf pf nf vcm vmid ib2 chop rst os 0 hold lead2 lead1 lead0 rx_integrator
xcals vdd 0 inas inbs pcs ncs vcm vmid ib3 chop rst os calon hold lead2 lead1 lead0 rx_integrator
xcalf vdd 0 inaf inbf pcf ncf vcm vmid ib4 chop rst os calon hold lead2 lead1 lead0 rx_integrator

.control
save ps ns pf nf pcs ncs pcf ncf
tran 1n 13.15u 0 5n
let frame_slow = v(ps)-v(ns)
let frame_fast = v(pf)-v(nf)
let cal_slow = v(pcs)-v(ncs)
let cal_fast = v(pcf)-v(ncf)

* outputs at the end of each half period, 1 ns ahead of the chopper edge. a failed measure keeps
* its old value, so each starts out of range
let tint = 3.1172e-6
let thalf = 1.25e-6
let worst = 0
let runs = 0
foreach k 0 1 2 3 4 5 6 7 8
  let tk = tint + $k*thalf - 1e-9
  let fs = 1e3
  let ff = 1e3
  let cs = 1e3
  let cf = 1e3
  meas tran fs find frame_slow at=$&tk
  meas tran ff find frame_fast at=$&tk
  meas tran cs find cal_slow at=$&tk
  meas tran cf find cal_fast at=$&tk
  if abs(fs) < 10 & abs(ff) < 10 & abs(cs) < 10 & abs(cf) < 10
    let runs = runs + 1
  end
  if $k = 0
    let fs0 = fs
    let ff0 = ff
    let cs0 = cs
    let cf0 = cf
  else
    let ratio_frame = (ff-ff0)/(fs-fs0)
    let ratio_cal = (cf-cf0)/(cs-cs0)
    let error = 100*(ratio_cal/ratio_frame-1)
    echo "half period $k: frame $&ratio_frame, calibration $&ratio_cal, error $&error %"
    if abs(error) > worst
      let worst = abs(error)
    end
  end
end

* the figure only if both modes integrated in the same direction and calibration stayed in its swing
let cal_swing_mv = max(abs(cs-cs0), abs(cf-cf0))*1e3
let frame_out_mv = (fs-fs0)*1e3
let cal_gain = (cs-cs0)/(fs-fs0)
echo "frame_out_mv = $&frame_out_mv"
echo "cal_gain = $&cal_gain"
echo "cal_swing_mv = $&cal_swing_mv"
echo "ratio_frame = $&ratio_frame"
echo "ratio_cal = $&ratio_cal"
echo "weight_step_pct = $&error"
if runs = 9 & ratio_frame > 0 & ratio_cal > 0 & cal_swing_mv < 1000
  echo "weight_error_pct = $&worst"
else
  echo "error: the four integrations did not give a figure"
end
.endc
.end
