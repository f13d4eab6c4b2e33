nisrx channel: 300 fF touch over 32 periods at 400 kHz
.param dcm=0 code=0 rate=1 len=2 cal_en=0 votes=0 vdisplay=0 tdisplay=0
.include benches/stimulus.spice

.control
save out_p out_n valid
tran 10n 87u
meas tran tvalid when v(valid)=0.9 rise=1
let tread = tvalid + 1u
meas tran zero find v(out_p,out_n) at=$&tread

alterparam dcm=300f
reset
save out_p out_n valid
tran 10n 87u
meas tran tvalid when v(valid)=0.9 rise=1
let tread = tvalid + 1u
meas tran touch find v(out_p,out_n) at=$&tread

let out_mv = 1000 * (touch - zero)
let zero_mv = 1000 * zero
echo "out_mv = $&out_mv"
echo "zero_mv = $&zero_mv"
.endc
.end
