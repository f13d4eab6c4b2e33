nisrx linearity: output against touch from 0 to 300 fF, endpoint line
.param dcm=0 code=0 rate=1 len=2 cal_en=0 votes=0 vdisplay=0 tdisplay=0 delay=3 lead=2
.include benches/stimulus.spice
xpanel txl vcom rx_a rx_b panel cma=2p cmb={2p-dcm}

.control
let touch = vector(4)
let out = vector(4)
let index = 0
foreach step 0 100f 200f 300f
  alterparam dcm=$step
  reset
  save out_p out_n valid
  tran 10n 87u 0 100n
  meas tran tvalid when v(valid)=0.9 rise=1
  let tread = tvalid + 1u
  let vdiff = v(out_p) - v(out_n)
  meas tran vout find vdiff at=$&tread
  let out[index] = vout
  let touch[index] = 100 * index
  let index = index + 1
end

let slope = (out[3] - out[0]) / 300
let deviation = abs(out - out[0] - slope * touch)
let error_pct = 100 * vecmax(deviation) / abs(out[3] - out[0])
let out100_mv = 1000 * (out[1] - out[0])
let out200_mv = 1000 * (out[2] - out[0])
let out300_mv = 1000 * (out[3] - out[0])
echo "out100_mv = $&out100_mv"
echo "out200_mv = $&out200_mv"
echo "out300_mv = $&out300_mv"
echo "error_pct = $&error_pct"
.endc
.end
