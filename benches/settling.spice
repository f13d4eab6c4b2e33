nisrx settling: charge per tx period at 400 kHz against 100 kHz
* one 8-period frame after a warm-up and a reset period, so at least two settling periods. the runs are
* a period longer than the frame needs with delay 3, because with no delay the first period tick comes a
* period later.
* the chopper delay is three clk cycles (delay=3, the far-end setting), the same absolute delay at both rates.
* charge per period is the output through the chain's nominal gain (rint 410k, cint 2p, g 10, rfb 200k).
* the charge that crosses cin is also demodulated over the chopper windows of the same frame. it leaves
* out the lead branch beside rint, which moves late charge of the line ahead of the chopper edge.
.param dcm=0 code=0 rate=1 len=0 cal_en=0 votes=0 vdisplay=0 tdisplay=0 delay=3 lead=2 pos=10 rsec=300
.include benches/stimulus.spice
xpanel txl vcom rx_a rx_b panel cma=2p cmb={2p-dcm} pos={pos} rsec={rsec}

.control
let out = vector(4)
let crossing = vector(4)
let index = 0
foreach speed 1 0
  alterparam rate=$speed
  if $speed = 1
    set stop = 30u
  else
    set stop = 112u
  end
  foreach touch 0 300f
    alterparam dcm=$touch
    reset
    save out_p out_n valid vdd rx_a rx_b xchannel.xfrontend.ina xchannel.xfrontend.inb xchannel.chop xchannel.int_hold
    tran 10n $stop 0 100n
    meas tran tvalid when v(valid)=0.9 rise=1
    let tread = tvalid + 0.5u
    let vdiff = v(out_p) - v(out_n)
    meas tran vout find vdiff at=$&tread
    let out[index] = vout

    * integration window: int_hold low
    let holdn = v(xchannel.int_hold) / v(vdd)
    meas tran tstart when holdn=0.5 fall=1
    meas tran tend when holdn=0.5 rise=1 td=$&tstart
    let qcin = 4p * (v(rx_a) - v(xchannel.xfrontend.ina) - v(rx_b) + v(xchannel.xfrontend.inb))
    let sign = 2 * (v(xchannel.chop) gt 0.5 * v(vdd)) - 1
    let demod = sign * deriv(qcin)
    meas tran qwindow integ demod from=$&tstart to=$&tend
    let crossing[index] = qwindow
    let index = index + 1
  end
end

let scale = 1e15 * 410e3 * 2e-12 / (8 * 10 * 200e3)
let q400_fc = scale * (out[1] - out[0])
let q100_fc = scale * (out[3] - out[2])
let error_pct = 100 * abs(1 - q400_fc / q100_fc)
let cin400_fc = 1e15 * (crossing[1] - crossing[0]) / 8
let cin100_fc = 1e15 * (crossing[3] - crossing[2]) / 8
let cin_error_pct = 100 * abs(1 - cin400_fc / cin100_fc)
echo "q400_fc = $&q400_fc"
echo "q100_fc = $&q100_fc"
echo "error_pct = $&error_pct"
echo "cin400_fc = $&cin400_fc"
echo "cin100_fc = $&cin100_fc"
echo "cin_error_pct = $&cin_error_pct"
.endc
.end
