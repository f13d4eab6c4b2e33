nisrx settling: charge per tx period at 400 kHz against 100 kHz
* one 8-period frame after a warm-up and a reset period, so at least two settling periods.
* the chopper delay is the controller's fixed three clk cycles, the same absolute delay at both rates.
* charge per period is the output through the chain's nominal gain (rint 410k, cint 2p, g 10, rfb 200k).
.param dcm=0 code=0 rate=1 len=0 cal_en=0 votes=0 vdisplay=0 tdisplay=0
.include benches/stimulus.spice

.control
let scale = 410e3 * 2e-12 / (8 * 10 * 200e3)

save out_p out_n valid
tran 10n 27u
meas tran tvalid when v(valid)=0.9 rise=1
let tread = tvalid + 0.5u
meas tran fast_zero find v(out_p,out_n) at=$&tread

alterparam dcm=300f
reset
save out_p out_n valid
tran 10n 27u
meas tran tvalid when v(valid)=0.9 rise=1
let tread = tvalid + 0.5u
meas tran fast_touch find v(out_p,out_n) at=$&tread

alterparam rate=0
alterparam dcm=0
reset
save out_p out_n valid
tran 10n 102u
meas tran tvalid when v(valid)=0.9 rise=1
let tread = tvalid + 0.5u
meas tran slow_zero find v(out_p,out_n) at=$&tread

alterparam dcm=300f
reset
save out_p out_n valid
tran 10n 102u
meas tran tvalid when v(valid)=0.9 rise=1
let tread = tvalid + 0.5u
meas tran slow_touch find v(out_p,out_n) at=$&tread

let q400_fc = 1e15 * scale * (fast_touch - fast_zero)
let q100_fc = 1e15 * scale * (slow_touch - slow_zero)
let error_pct = 100 * abs(1 - q400_fc / q100_fc)
echo "q400_fc = $&q400_fc"
echo "q100_fc = $&q100_fc"
echo "error_pct = $&error_pct"
.endc
.end
