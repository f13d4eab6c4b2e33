nisrx cancellation span: full code against a +100 fF baseline
* span is 31.5 LSB (full code plus the half step that rounding covers), in fF of cm at 400 kHz
.param dcm=0 code=0 rate=1 len=0 cal_en=0 votes=0 vdisplay=0 tdisplay=0 delay=3 lead=2
.include benches/stimulus.spice
xpanel txl vcom rx_a rx_b panel cma=2p cmb={2p-dcm}

.control
let out = vector(3)
let index = 0
foreach setting 0 1 2
  if $setting = 1
    alterparam dcm=100f
  end
  if $setting = 2
    alterparam dcm=0
    alterparam code=31
  end
  reset
  save out_p out_n valid
  tran 10n 27u 0 100n
  meas tran tvalid when v(valid)=0.9 rise=1
  let tread = tvalid + 0.5u
  let vdiff = v(out_p) - v(out_n)
  meas tran vout find vdiff at=$&tread
  let out[index] = vout
  let index = index + 1
end

let per_ff = (out[1] - out[0]) / 100
let lsb_ff = (out[0] - out[2]) / per_ff / 31
let span_ff = 31.5 * lsb_ff
echo "lsb_ff = $&lsb_ff"
echo "span_ff = $&span_ff"
.endc
.end
