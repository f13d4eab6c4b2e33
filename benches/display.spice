nisrx display: shift of a 300 fF output by a 1 V pulse on the common electrode
* two 32-period frames at 400 kHz, the pulse off in the first and on in the second, then a no-touch frame.
* the pulse is 100 kHz, 50 % duty, 1 us edges, starting after the first frame's read.
.param dcm=300f code=0 rate=1 len=2 cal_en=0 votes=0 vdisplay=1 tdisplay=87u delay=3 lead=2
.include benches/stimulus.spice
xpanel txl vcom rx_a rx_b panel cma=2p cmb={2p-dcm}

.control
let out = vector(3)
save out_p out_n valid
tran 10n 172u 0 100n
meas tran tfirst when v(valid)=0.9 rise=1
meas tran tsecond when v(valid)=0.9 rise=2
let vdiff = v(out_p) - v(out_n)
let tread = tfirst + 1u
meas tran quiet find vdiff at=$&tread
let out[0] = quiet
let tread = tsecond + 1u
meas tran noisy find vdiff at=$&tread
let out[1] = noisy

alterparam dcm=0
alterparam vdisplay=0
reset
save out_p out_n valid
tran 10n 87u 0 100n
meas tran tvalid when v(valid)=0.9 rise=1
let tread = tvalid + 1u
let vdiff = v(out_p) - v(out_n)
meas tran zero find vdiff at=$&tread
let out[2] = zero

let shift_pct = 100 * abs(out[1] - out[0]) / abs(out[0] - out[2])
let signal_mv = 1000 * (out[0] - out[2])
echo "signal_mv = $&signal_mv"
echo "shift_pct = $&shift_pct"
.endc
.end
