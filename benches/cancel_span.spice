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
  save out_p out_n valid xchannel.ca_a xchannel.ca_b xchannel.buf_a xchannel.buf_b
  tran 10n 27u 0 100n
  meas tran tvalid when v(valid)=0.9 rise=1
  let tread = tvalid + 0.5u
  let vdiff = v(out_p) - v(out_n)
  meas tran vout find vdiff at=$&tread
  let out[index] = vout
  let index = index + 1
end

* full code on line a, no baseline: peak of every stage
let ca = abs(v(xchannel.ca_a) - v(xchannel.ca_b))
let buf = abs(v(xchannel.buf_a) - v(xchannel.buf_b))
let integ = abs(vdiff)
meas tran ca_peak max ca from=5u
meas tran buf_peak max buf from=5u
meas tran int_peak max integ from=5u
let ca_peak_mv = 1000 * ca_peak
let buf_peak_mv = 1000 * buf_peak
let int_peak_mv = 1000 * int_peak
echo "full_code_ca_peak_mv = $&ca_peak_mv"
echo "full_code_buffer_peak_mv = $&buf_peak_mv"
echo "full_code_integrator_peak_mv = $&int_peak_mv"

let per_ff = (out[1] - out[0]) / 100
let lsb_ff = (out[0] - out[2]) / per_ff / 31
let span_ff = 31.5 * lsb_ff
echo "lsb_ff = $&lsb_ff"
echo "span_ff = $&span_ff"
.endc
.end
