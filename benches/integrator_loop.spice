rx_integrator loop gain: differential and common-mode loops in every state, rx_comparator as load

x1 vdd 0 in_a in_b out_p out_n vcm vmid ib chop rst os cal hold 0 vdd 0 rx_integrator
xcmp vdd 0 out_p out_n clk q rx_comparator

vdd vdd 0 {vdd}
iib 0 ib 5u
vcm vcm 0 {vdd/3}
vmid vmid 0 {vdd/2}

* buffer outputs at their common mode
vina in_a vcm 0
vinb in_b vcm 0

* controller lines, set for each state below
vclk clk 0 0
vchop chop 0 0
vrst rst 0 0
vos os 0 0
vcal cal 0 0
vhold hold 0 0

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

* offset sampling first, then integrating, integrating in calibration and hold
foreach k 1 2 3 4
  alter vrst dc = 0
  alter vos dc = 0
  alter vcal dc = 0
  alter vhold dc = 0
  set state = integrate
  if $k = 1
    alter vrst dc = $vhigh
    alter vos dc = $vhigh
    set state = sample
  end
  if $k = 3
    alter vcal dc = $vhigh
    set state = calibrate
  end
  if $k = 4
    alter vhold dc = $vhigh
    set state = hold
  end
  op

  * with os open only leakage defines ga and gb at dc, while COFF holds the sampled level
  * through the frame, so the probes' dc puts the gates back at that level
  if $k = 1
    let level_a = v(x1.gate_a)
    let level_b = v(x1.gate_b)
    set gate_a_level = "$&level_a"
    set gate_b_level = "$&level_b"
  else
    foreach pass 1 2
      let shift_a = $gate_a_level - v(x1.ga)
      let shift_b = $gate_b_level - v(x1.gb)
      alter @v.x1.vloopa[dc] = shift_a
      alter @v.x1.vloopb[dc] = shift_b
      op
    end
    let gate_error_mv = max(abs(v(x1.gate_a)-$gate_a_level), abs(v(x1.gate_b)-$gate_b_level))*1e3
    let shift_mv = (v(x1.gate_a)-v(x1.ga))*1e3
    echo "$state: probe dc $&shift_mv mV, gates $&gate_error_mv mV from the sampled level"
    if gate_error_mv > 1
      echo "error: $state gates are not at the sampled level"
      set runs = -100
    end
  end

  * operating point: a state whose amplifier is not balanced gives no figure
  let split_mv = abs(v(out_p)-v(out_n))*1e3
  let cm_error_mv = abs((v(out_p)+v(out_n))/2-v(vmid))*1e3
  echo "$state: out_p = $&v(out_p), out_n = $&v(out_n), split $&split_mv mV"
  if split_mv > 20
    echo "error: $state operating point is not balanced"
    set runs = -100
  end
  if cm_error_mv > 50
    echo "error: $state output common mode is off vmid"
    set runs = -100
  end

  * saturation margin of the amplifier
  foreach dev m3a m3b m4a m4b m8a m8b
    let m = (abs(@m.x1.x{$dev}.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.x1.x{$dev}.msky130_fd_pr__pfet_01v8_lvt[vdsat]))*1e3
    if m < $margin_mv
      set margin_mv = "$&m"
      set worst = "$dev in $state"
    end
  end
  foreach dev m1a m1b m7a m7b
    let m = (abs(@m.x1.x{$dev}.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.x1.x{$dev}.msky130_fd_pr__nfet_01v8_lvt[vdsat]))*1e3
    if m < $margin_mv
      set margin_mv = "$&m"
      set worst = "$dev in $state"
    end
  end
  foreach dev mb0 mt m2a m2b m5a m5b m6
    let m = (abs(@m.x1.x{$dev}.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.x1.x{$dev}.msky130_fd_pr__nfet_01v8[vdsat]))*1e3
    if m < $margin_mv
      set margin_mv = "$&m"
      set worst = "$dev in $state"
    end
  end

  * differential loop, Tian's two runs at the gates of M1a and M1b
  alter @v.x1.vloopa[acmag] = 1
  alter @v.x1.vloopb[acmag] = 1
  alter @v.x1.vloopb[acphase] = 180
  ac dec 20 100 10g
  let vx = (v(x1.gate_a)-v(x1.gate_b))/2
  let ix = (i(v.x1.vloopa)-i(v.x1.vloopb))/2
  set first = $curplot$dot_v
  set first_i = $curplot$dot_i
  alter @v.x1.vloopa[acmag] = 0
  alter @v.x1.vloopb[acmag] = 0
  alter @i.x1.iloopa[acmag] = 1
  alter @i.x1.iloopb[acmag] = 1
  alter @i.x1.iloopb[acphase] = 180
  ac dec 20 100 10g
  alter @i.x1.iloopa[acmag] = 0
  alter @i.x1.iloopb[acmag] = 0
  let v2 = (v(x1.gate_a)-v(x1.gate_b))/2
  let i2 = (i(v.x1.vloopa)-i(v.x1.vloopb))/2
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
  alter @v.x1.vloopc[acmag] = 1
  ac dec 20 100 10g
  let vx = v(x1.cmfb_gate)
  let ix = i(v.x1.vloopc)
  set first = $curplot$dot_v
  set first_i = $curplot$dot_i
  alter @v.x1.vloopc[acmag] = 0
  alter @i.x1.iloopc[acmag] = 1
  ac dec 20 100 10g
  alter @i.x1.iloopc[acmag] = 0
  let v2 = v(x1.cmfb_gate)
  let i2 = i(v.x1.vloopc)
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

* the worst figures only if every state ran
if $runs = 8
  echo "dm_pm_deg = $dm_pm"
  echo "cm_pm_deg = $cm_pm"
  echo "margin_mv = $margin_mv"
  echo "worst device: $worst"
else
  echo "error: only $runs of 8 loop measurements ran"
end
.endc
.end
