nisrx channel: 300 fF touch over 32 periods at 400 kHz
.param dcm=0 code=0 rate=1 len=2 cal_en=0 votes=0 vdisplay=0 tdisplay=0 delay=3 lead=2
.include benches/sources.spice

* host clock driver: 0 to vdd with 1 ns edges from 50 ohm
vclock clock 0 pulse(0 {vdd} 0 1n 1n 18.53125n 39.0625n)
rclock clock clk 50

xchannel vdd 0 rx_a rx_b out_p out_n iref clk rst_n rate len1 len0 cal_en votes1 votes0
+ code_in5 code_in4 code_in3 code_in2 code_in1 code_in0 delay1 delay0 lead2 lead1 lead0 tx valid cal_done code5 code4 code3 code2 code1 code0
+ rx_channel
xpanel txl vcom rx_a rx_b panel cma=2p cmb={2p-dcm}

.control
* results live in the constant plot, which every later run can still read
let out = vector(2)
let index = 0
foreach touch 0 300f
  alterparam dcm=$touch
  reset
  save out_p out_n valid
  tran 10n 87u 0 100n
  meas tran tvalid when v(valid)=0.9 rise=1
  let tread = tvalid + 1u
  let vdiff = v(out_p) - v(out_n)
  meas tran vout find vdiff at=$&tread
  let out[index] = vout
  let index = index + 1
end

let out_mv = 1000 * (out[1] - out[0])
let zero_mv = 1000 * out[0]
echo "out_mv = $&out_mv"
echo "zero_mv = $&zero_mv"
.endc
.end
