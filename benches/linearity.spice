nisrx linearity: output against touch from 0 to 300 fF, endpoint line
.param dcm=0 code=0 rate=1 len=2 cal_en=0 votes=0 vdisplay=0 tdisplay=0
.include benches/stimulus.spice

.control
let touch = vector(4)
let out = vector(4)
let index = 0
foreach step 0 100f 200f 300f
  alterparam dcm=$step
  reset
  save out_p out_n valid
  tran 10n 87u
  meas tran tvalid when v(valid)=0.9 rise=1
  let tread = tvalid + 1u
  meas tran vout find v(out_p,out_n) at=$&tread
  let out[index] = vout
  let touch[index] = 100 * index
  let index = index + 1
end

let slope = (out[3] - out[0]) / 300
let deviation = abs(out - out[0] - slope * touch)
let error_pct = 100 * vecmax(deviation) / abs(out[3] - out[0])
let out_mv = 1000 * out
echo "out100_mv = $&out_mv[1]"
echo "out200_mv = $&out_mv[2]"
echo "out300_mv = $&out_mv[3]"
echo "error_pct = $&error_pct"
.endc
.end
