nisrx calibration: one baseline before and after a one-vote power-up calibration
* tools/calibration_bench.py runs this deck once for each baseline, side by side, with dcm set in the .param
* line below; it takes the gain per fF from the runs at +100 and -100 fF. the 8-period frame at code 0 gives the
* output before calibration, the one that follows cal_done the output at the code found.
.param dcm=100f code=0 rate=1 len=0 cal_en=0 votes=0 vdisplay=0 tdisplay=0 delay=3 lead=2
.include benches/stimulus.spice
xpanel txl vcom rx_a rx_b panel cma=2p cmb={2p-dcm}

.control
let before_v = 0
let after_v = 0
let code_kept = 0
let step_peak = vector(8) * 0

* before calibration
save out_p out_n valid
tran 10n 27u 0 100n
meas tran tvalid when v(valid)=0.9 rise=1
let tread = tvalid + 0.5u
let vdiff = v(out_p) - v(out_n)
meas tran vout find vdiff at=$&tread
let before_v = vout

* power-up calibration, then one frame at the code found
alterparam cal_en=1
reset
save out_p out_n valid vdd cal_done xchannel.cmp_clk code5 code4 code3 code2 code1 code0
tran 10n 152u 0 100n
meas tran tdone when v(cal_done)=0.9 rise=1
meas tran tvalid when v(valid)=0.9 rise=1
let tread = tvalid + 0.5u
let vdiff = v(out_p) - v(out_n)
meas tran vout find vdiff at=$&tread
let after_v = vout
let bits = (v(code4) * 16 + v(code3) * 8 + v(code2) * 4 + v(code1) * 2 + v(code0)) / v(vdd)
let side = 1 - 2 * v(code5) / v(vdd)
let code_now = side * bits
meas tran kept find code_now at=$&tread
let code_kept = kept

* integrator peak in each step of the search and of the refinement, up to its comparator strobe
let integ = abs(vdiff)
let tstart = 5u
let decision = 1
repeat 8
  meas tran tstrobe when v(xchannel.cmp_clk)=0.9 rise=$&decision
  meas tran peak max integ from=$&tstart to=$&tstrobe
  let step_peak[decision - 1] = peak
  let tstart = tstrobe
  let decision = decision + 1
end

let peak1_v = step_peak[0]
let peak2_v = step_peak[1]
let peak3_v = step_peak[2]
let peak4_v = step_peak[3]
let peak5_v = step_peak[4]
let peak6_v = step_peak[5]
let peak7_v = step_peak[6]
let peak8_v = step_peak[7]
echo "before_v = $&before_v"
echo "after_v = $&after_v"
echo "code_kept = $&code_kept"
echo "done_s = $&tdone"
echo "peak1_v = $&peak1_v"
echo "peak2_v = $&peak2_v"
echo "peak3_v = $&peak3_v"
echo "peak4_v = $&peak4_v"
echo "peak5_v = $&peak5_v"
echo "peak6_v = $&peak6_v"
echo "peak7_v = $&peak7_v"
echo "peak8_v = $&peak8_v"
.endc
.end
