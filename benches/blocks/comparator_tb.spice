rx_comparator decisions, delay and offset
x1 vdd 0 in_p in_n clk q rx_comparator
vdd vdd 0 {vdd}
cq q 0 10f

* inputs around vdd/2, in_p - in_n = vstep + vbis
vmid mid 0 {vdd/2}
vstep d1 0 pwl(0 0 0.8u 0 0.802u 1m 1.8u 1m 1.802u -1m 2.8u -1m 2.802u 5m 3.8u 5m 3.802u -5m
+ 4.8u -5m 4.802u 0.5 5.8u 0.5 5.802u -0.5 6.8u -0.5 6.802u 1m 7.8u 1m 7.802u -1m)
vbis diff d1 dc 0 ac 1
ep in_p mid diff 0 0.5
en in_n mid diff 0 -0.5

* rising edges at 0.1 us + k us
vclk clk 0 pulse(0 {vdd} 100n 2n 2n 498n 1u)

.control
save vdd clk q diff x1.outp x1.outn ep#branch vdd#branch

* input capacitance of in_p while clk is low
ac lin 1 1meg 1meg
let cin_ff = mag(i(ep))/(2*pi*1e6*0.5)*1e15
echo "cin_ff = $&cin_ff"

* eight decisions, odd ones positive; the 1 mV ones follow a mismatch sample's own offset
tran 0.2n 8.8u
let half = v(vdd)[0]/2
let split = abs(v(x1.outp) - v(x1.outn))
let errors = 0
let errors_large = 0
let delay = 0
let k = 1
while k le 8
  let tq = k*1u + 178n
  meas tran qs find v(q) at=$&tq
  let expect = k - 2*floor(k/2)
  let got = qs gt half
  if got ne expect
    let errors = errors + 1
    if k ge 3 and k le 6
      let errors_large = errors_large + 1
    end
  end
  let t0 = k*1u + 50n
  meas tran dly trig v(clk) val=$&half td=$&t0 rise=1 targ split val=$&half td=$&t0 rise=1
  if dly gt delay
    let delay = dly
  end
  let k = k + 1
end

* q follows both 0.5 v decisions whatever the offset
meas tran qrise trig v(clk) val=$&half td=5.05u rise=1 targ v(q) val=$&half td=5.05u rise=1
meas tran qfall trig v(clk) val=$&half td=6.05u rise=1 targ v(q) val=$&half td=6.05u fall=1
* supply current held after a decision and in reset
meas tran ihold find i(vdd) at=8.55u
meas tran ireset find i(vdd) at=8.75u
let idle_na = max(abs(ihold), abs(ireset))*1e9
let delay_ns = delay*1e9
let q_delay_ns = max(qrise, qfall)*1e9
echo "errors = $&errors"
echo "errors_large = $&errors_large"
echo "delay_ns = $&delay_ns"
echo "q_delay_ns = $&q_delay_ns"
echo "idle_na = $&idle_na"

* offset by bisection on the first decision
* vectors die with their plot at every tran, so the bounds travel as variables
set lo = -10e-3
set hi = 10e-3
repeat 12
  let middle = ($lo + $hi)/2
  set middle = "$&middle"
  alter vbis dc = $middle
  tran 0.2n 180n
  meas tran qs find v(q) at=178n
  let high = qs gt v(vdd)[0]/2
  if high gt 0.5
    set hi = $middle
  else
    set lo = $middle
  end
end
let offset_mv = ($lo + $hi)/2*1e3
echo "offset_mv = $&offset_mv"
.endc
.end
