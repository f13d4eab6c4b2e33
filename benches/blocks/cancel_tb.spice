rx_cancel charge per edge, linearity and rail edge
x1 vdd 0 pin cph b4 b3 b2 b1 b0 bh ib rx_cancel
vdd vdd 0 {vdd}
iib 0 ib 5u

* pin held at 0 v, its current is the injected charge
vpin pin 0 0

* one code per microsecond: bits move at 0.1 us, cph is high from 0.3 to 0.8 us
vcph cph 0 pulse(0 {vdd} 0.3u 2n 2n 498n 1u)
vb4 b4 0 pwl(0 0 5.1u 0 5.102u {vdd} 7.1u {vdd} 7.102u 0)
vb3 b3 0 pwl(0 0 4.1u 0 4.102u {vdd} 5.1u {vdd} 5.102u 0 6.1u 0 6.102u {vdd} 7.1u {vdd} 7.102u 0)
vb2 b2 0 pwl(0 0 3.1u 0 3.102u {vdd} 4.1u {vdd} 4.102u 0 6.1u 0 6.102u {vdd} 7.1u {vdd} 7.102u 0)
vb1 b1 0 pwl(0 0 2.1u 0 2.102u {vdd} 3.1u {vdd} 3.102u 0 6.1u 0 6.102u {vdd} 7.1u {vdd} 7.102u 0)
vb0 b0 0 pwl(0 0 1.1u 0 1.102u {vdd} 2.1u {vdd} 2.102u 0 6.1u 0 6.102u {vdd} 7.1u {vdd} 7.102u 0)
vbh bh 0 pwl(0 0 7.1u 0 7.102u {vdd})

.control
save vdd pin vpin#branch x1.rail
tran 1n 8u
let vd = v(vdd)[0]
let lo = 0.1*vd
let hi = 0.9*vd

* charge into the pin over each high phase of cph
let q = vector(8)
let k = 0
while k lt 8
  let t1 = k*1u + 0.25u
  let t2 = k*1u + 0.75u
  meas tran qk integ i(vpin) from=$&t1 to=$&t2
  let q[k] = qk*1e15
  let k = k + 1
end
let q0 = q[0]
let q1 = q[1]
let q2 = q[2]
let q4 = q[3]
let q8 = q[4]
let q16 = q[5]
let q31 = q[6]
let qh = q[7]
echo "q_code0_fc = $&q0"
echo "q_code1_fc = $&q1"
echo "q_code2_fc = $&q2"
echo "q_code4_fc = $&q4"
echo "q_code8_fc = $&q8"
echo "q_code16_fc = $&q16"
echo "q_code31_fc = $&q31"
echo "q_half_fc = $&qh"

* bit weights against the end-point lsb; a step from c to c+1 sets bit t and clears bits below it
let w0 = q1 - q0
let w1 = q2 - q0
let w2 = q4 - q0
let w3 = q8 - q0
let w4 = q16 - q0
let lsb = (q31 - q0)/31
let half = qh - q0
let d0 = abs(w0/lsb - 1)
let d1 = abs((w1 - w0)/lsb - 1)
let d2 = abs((w2 - w1 - w0)/lsb - 1)
let d3 = abs((w3 - w2 - w1 - w0)/lsb - 1)
let d4 = abs((w4 - w3 - w2 - w1 - w0)/lsb - 1)
let dnl = max(max(max(d0, d1), max(d2, d3)), d4)
let half_lsb = half/lsb
echo "unit_fc = $&w0"
echo "half_fc = $&half"
echo "half_lsb = $&half_lsb"
echo "lsb_fc = $&lsb"
echo "dnl_lsb = $&dnl"

* rail 10-90 % rise, code 0 and code 31
meas tran e0 trig v(x1.rail) val=$&lo td=0.25u rise=1 targ v(x1.rail) val=$&hi td=0.25u rise=1
meas tran e31 trig v(x1.rail) val=$&lo td=6.25u rise=1 targ v(x1.rail) val=$&hi td=6.25u rise=1
meas tran f31 trig v(x1.rail) val=$&hi td=6.75u fall=1 targ v(x1.rail) val=$&lo td=6.75u fall=1
let edge_code0_ns = e0*1e9
let edge_code31_ns = e31*1e9
let fall_code31_ns = f31*1e9
echo "edge_code0_ns = $&edge_code0_ns"
echo "edge_code31_ns = $&edge_code31_ns"
echo "fall_code31_ns = $&fall_code31_ns"
.endc
.end
