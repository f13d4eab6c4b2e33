nisrx calibration: baseline residual after a one-vote power-up calibration
* frames at code 0 with baselines of +100 and -100 fF give the gain per fF, and their midpoint the channel's
* own offset. residuals before and after calibration are the output of an 8-period frame at that gain with the
* offset left in, because calibration cancels the offset together with the baseline.
* the third baseline sits just below the step to code 13 at typical (13 LSB of 4.71 fF), where a truncating search
* would keep code 12 and leave almost a whole LSB.
.param dcm=0 code=0 rate=1 len=0 cal_en=0 votes=0 vdisplay=0 tdisplay=0 delay=3 lead=2
.include benches/stimulus.spice
xpanel txl vcom rx_a rx_b panel cma=2p cmb={2p-dcm}

.control
let baseline = vector(3)
let baseline[0] = 100
let baseline[1] = -100
let baseline[2] = 60.8
let before = vector(3)
let after = vector(3)
let found = vector(3)
let step_peak = vector(6) * 0
let gain = 0
let offset = 0
let index = 0
let decision = 1

* baselines before calibration
foreach step 100f -100f 60.8f
  alterparam dcm=$step
  reset
  save out_p out_n valid
  tran 10n 27u 0 100n
  meas tran tvalid when v(valid)=0.9 rise=1
  let tread = tvalid + 0.5u
  let vdiff = v(out_p) - v(out_n)
  meas tran vout find vdiff at=$&tread
  let before[index] = vout
  let index = index + 1
end
let gain = (before[0] - before[1]) / 200
let offset = (before[0] + before[1]) / 2

* power-up calibrations
alterparam cal_en=1
let index = 0
foreach step 100f -100f 60.8f
  alterparam dcm=$step
  reset
  save out_p out_n valid vdd cal_done xchannel.cmp_clk code5 code4 code3 code2 code1 code0
  tran 10n 118u 0 100n
  meas tran tdone when v(cal_done)=0.9 rise=1
  meas tran tvalid when v(valid)=0.9 rise=1
  let tread = tvalid + 0.5u
  let vdiff = v(out_p) - v(out_n)
  meas tran vout find vdiff at=$&tread
  let after[index] = vout
  let bits = (v(code4) * 16 + v(code3) * 8 + v(code2) * 4 + v(code1) * 2 + v(code0)) / v(vdd)
  let side = 1 - 2 * v(code5) / v(vdd)
  let code_now = side * bits
  meas tran kept find code_now at=$&tread
  let found[index] = kept
  let integ = abs(vdiff)
  let tstart = 5u
  let decision = 1
  repeat 6
    meas tran tstrobe when v(xchannel.cmp_clk)=0.9 rise=$&decision
    meas tran peak max integ from=$&tstart to=$&tstrobe
    if peak > step_peak[decision - 1]
      let step_peak[decision - 1] = peak
    end
    let tstart = tstrobe
    let decision = decision + 1
  end
  let index = index + 1
end

let sign_step_peak_mv = 1000 * step_peak[0]
let bit4_step_peak_mv = 1000 * step_peak[1]
let bit3_step_peak_mv = 1000 * step_peak[2]
let bit2_step_peak_mv = 1000 * step_peak[3]
let bit1_step_peak_mv = 1000 * step_peak[4]
let bit0_step_peak_mv = 1000 * step_peak[5]
echo "sign_step_peak_mv = $&sign_step_peak_mv"
echo "bit4_step_peak_mv = $&bit4_step_peak_mv"
echo "bit3_step_peak_mv = $&bit3_step_peak_mv"
echo "bit2_step_peak_mv = $&bit2_step_peak_mv"
echo "bit1_step_peak_mv = $&bit1_step_peak_mv"
echo "bit0_step_peak_mv = $&bit0_step_peak_mv"

let residual = after / gain
let before_out = before / gain
let offset_ff = offset / gain
let before_ff = vecmax(abs(before_out))
let residual_ff = vecmax(abs(residual))
let code_plus = found[0]
let code_minus = found[1]
let code_step = found[2]
let before_plus_ff = before_out[0]
let before_minus_ff = before_out[1]
let before_step_ff = before_out[2]
let residual_plus_ff = residual[0]
let residual_minus_ff = residual[1]
let residual_step_ff = residual[2]
echo "offset_ff = $&offset_ff"
echo "before_plus_ff = $&before_plus_ff"
echo "before_minus_ff = $&before_minus_ff"
echo "before_step_ff = $&before_step_ff"
echo "code_plus = $&code_plus"
echo "code_minus = $&code_minus"
echo "code_step = $&code_step"
echo "residual_plus_ff = $&residual_plus_ff"
echo "residual_minus_ff = $&residual_minus_ff"
echo "residual_step_ff = $&residual_step_ff"
echo "before_ff = $&before_ff"
echo "residual_ff = $&residual_ff"
.endc
.end
