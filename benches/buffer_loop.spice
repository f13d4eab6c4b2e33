rx_buffer loop gain: differential and common-mode loops between rx_frontend and rx_integrator, normal and calibration

xfrontend vdd 0 rx_a rx_b ca_a ca_b vcm ib_ca rx_frontend
xbuffer vdd 0 ca_a ca_b buf_a buf_b vcm ib_buf rx_buffer
xintegrator vdd 0 buf_b buf_a out_p out_n vcm vmid ib_int chop rst os cal hold 0 vdd 0 rx_integrator

vdd vdd 0 {vdd}
iib_ca 0 ib_ca 5u
iib_buf 0 ib_buf 5u
iib_int 0 ib_int 5u
vcm vcm 0 {vdd/3}
vmid vmid 0 {vdd/2}

* electrodes with the pad and a line
rla rx_a 0 3k
rlb rx_b 0 3k
cla rx_a 0 1n
clb rx_b 0 1n

* integrating, with cal set below
vchop chop 0 0
vrst rst 0 0
vos os 0 0
vhold hold 0 0
vcal cal 0 0

.control
save all
op
let vsup = v(vdd)
set vhigh = "$&vsup"
set dot_v = ".vx"
set dot_i = ".ix"

* running results are kept in variables, because each analysis starts a new plot
set dm_pm = 1e3
set cm_pm = 1e3
set margin_mv = 1e4
set runs = 0

* normal load (Rint with its lead branch), then calibration, which keeps that input network and cuts Cint to one eighth
foreach k 1 2
  alter vcal dc = 0
  set state = normal
  if $k = 2
    alter vcal dc = $vhigh
    set state = calibrate
  end

  * operating point: an unbalanced buffer gives no figure
  op
  let split_mv = abs(v(buf_a)-v(buf_b))*1e3
  let cm_error_mv = abs((v(buf_a)+v(buf_b))/2-v(vcm))*1e3
  echo "$state: buf_a = $&v(buf_a), buf_b = $&v(buf_b), split $&split_mv mV"
  if split_mv > 20
    echo "error: $state operating point is not balanced"
    set runs = -100
  end
  if cm_error_mv > 50
    echo "error: $state output common mode is off vcm"
    set runs = -100
  end

  * saturation margin of the buffer
  foreach dev mb2 mt m1a m1b m5a m5b m6 m7a m7b mst ms1a ms1b mjb mjt mj1 mj2 mrt
    let m = (abs(@m.xbuffer.x{$dev}.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xbuffer.x{$dev}.msky130_fd_pr__pfet_01v8_lvt[vdsat]))*1e3
    if m < $margin_mv
      set margin_mv = "$&m"
      set worst = "$dev in $state"
    end
  end
  foreach dev mb0 mb1 m3a m3b m4a m4b m8a m8b mn1 mn2 mn3 mnjb
    let m = (abs(@m.xbuffer.x{$dev}.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xbuffer.x{$dev}.msky130_fd_pr__nfet_01v8[vdsat]))*1e3
    if m < $margin_mv
      set margin_mv = "$&m"
      set worst = "$dev in $state"
    end
  end

  * differential loop, Tian's two runs at the gates of M1a and M1b
  alter @v.xbuffer.vloopa[acmag] = 1
  alter @v.xbuffer.vloopb[acmag] = 1
  alter @v.xbuffer.vloopb[acphase] = 180
  ac dec 20 100 10g
  let vx = (v(xbuffer.gate_a)-v(xbuffer.gate_b))/2
  let ix = (i(v.xbuffer.vloopa)-i(v.xbuffer.vloopb))/2
  set first = $curplot$dot_v
  set first_i = $curplot$dot_i
  alter @v.xbuffer.vloopa[acmag] = 0
  alter @v.xbuffer.vloopb[acmag] = 0
  alter @i.xbuffer.iloopa[acmag] = 1
  alter @i.xbuffer.iloopb[acmag] = 1
  alter @i.xbuffer.iloopb[acphase] = 180
  ac dec 20 100 10g
  alter @i.xbuffer.iloopa[acmag] = 0
  alter @i.xbuffer.iloopb[acmag] = 0
  let v2 = (v(xbuffer.gate_a)-v(xbuffer.gate_b))/2
  let i2 = (i(v.xbuffer.vloopa)-i(v.xbuffer.vloopb))/2
  let v1 = $first
  let i1 = $first_i
  let t = -1/(1-1/(2*(i1*v2-v1*i2)+v1+i2))
  let tmag = mag(t)
  let tph = 180/pi*cph(t)
  let fc = -1
  let ph = 0
  meas ac fc when tmag=1 fall=last
  meas ac ph find tph at=fc
  if fc > 0
    let r = $runs + 1
    set runs = "$&r"
  end
  let ph = ph - 360*floor((ph+360)/360)
  let pm = 180 + ph
  let fc_mhz = fc/1e6
  echo "dm_pm_deg_{$state} = $&pm"
  echo "dm_fc_mhz_{$state} = $&fc_mhz"
  if pm < $dm_pm
    set dm_pm = "$&pm"
  end

  * common-mode loop, at the gates of the first-stage loads
  alter @v.xbuffer.vloopc[acmag] = 1
  ac dec 20 100 10g
  let vx = v(xbuffer.cmfb_gate)
  let ix = i(v.xbuffer.vloopc)
  set first = $curplot$dot_v
  set first_i = $curplot$dot_i
  alter @v.xbuffer.vloopc[acmag] = 0
  alter @i.xbuffer.iloopc[acmag] = 1
  ac dec 20 100 10g
  alter @i.xbuffer.iloopc[acmag] = 0
  let v2 = v(xbuffer.cmfb_gate)
  let i2 = i(v.xbuffer.vloopc)
  let v1 = $first
  let i1 = $first_i
  let t = -1/(1-1/(2*(i1*v2-v1*i2)+v1+i2))
  let tmag = mag(t)
  let tph = 180/pi*cph(t)
  let fc = -1
  let ph = 0
  meas ac fc when tmag=1 fall=last
  meas ac ph find tph at=fc
  if fc > 0
    let r = $runs + 1
    set runs = "$&r"
  end
  let ph = ph - 360*floor((ph+360)/360)
  let pm = 180 + ph
  let fc_mhz = fc/1e6
  echo "cm_pm_deg_{$state} = $&pm"
  echo "cm_fc_mhz_{$state} = $&fc_mhz"
  if pm < $cm_pm
    set cm_pm = "$&pm"
  end
end

* the worst figures only if both settings ran
if $runs = 4
  echo "dm_pm_deg = $dm_pm"
  echo "cm_pm_deg = $cm_pm"
  echo "margin_mv = $margin_mv"
  echo "worst device: $worst"
else
  echo "error: only $runs of 4 loop measurements ran"
end
.endc
.end
