nisrx startup: output common mode of every CMFB 20 us after a supply ramp, outputs started at either rail
* each pair of outputs is pulled to a rail by bench current sources while the supply ramps, then
* released at 2 us; the error is read at 22 us against each block's own reference

vdd vdd 0 pwl(0 0 1u {vdd})
iref vdd iref pwl(0 0 1u 5u)
xbias vdd 0 iref ib_ca ib_buf ib_int ib_cana ib_canb vcm vmid rx_bias

* electrodes with their pin bias
rla 0 rx_a 3k
rlb 0 rx_b 3k
cla rx_a 0 1n
clb rx_b 0 1n
xra rx_a 0 0 sky130_fd_pr__res_high_po w=0.35 l=1000
xrb rx_b 0 0 sky130_fd_pr__res_high_po w=0.35 l=1000

xfrontend vdd 0 rx_a rx_b ca_a ca_b vcm ib_ca rx_frontend
xbuffer vdd 0 ca_a ca_b buf_a buf_b vcm ib_buf rx_buffer
* offset sampling: reset and sampling switches on, so the integrator has a defined common mode
xintegrator vdd 0 buf_b buf_a out_p out_n vcm vmid ib_int 0 vdd vdd 0 0 0 vdd 0 rx_integrator

* rail pull during the ramp, direction set by pull (+1 to vdd, -1 to vss)
.param pull=1
ica1 0 ca_a pwl(0 {pull*300u} 2u {pull*300u} 2.1u 0)
ica2 0 ca_b pwl(0 {pull*300u} 2u {pull*300u} 2.1u 0)
ibu1 0 buf_a pwl(0 {pull*300u} 2u {pull*300u} 2.1u 0)
ibu2 0 buf_b pwl(0 {pull*300u} 2u {pull*300u} 2.1u 0)
iin1 0 out_p pwl(0 {pull*300u} 2u {pull*300u} 2.1u 0)
iin2 0 out_n pwl(0 {pull*300u} 2u {pull*300u} 2.1u 0)

.control
set noglob
save ca_a ca_b buf_a buf_b out_p out_n vcm vmid
let worst = 0
foreach side 1 -1
  alterparam pull = $side
  reset
  tran 10n 22.2u uic
  let ca_cm_mv = ((v(ca_a) + v(ca_b)) / 2 - v(vcm)) * 1e3
  let buf_cm_mv = ((v(buf_a) + v(buf_b)) / 2 - v(vcm)) * 1e3
  let int_cm_mv = ((v(out_p) + v(out_n)) / 2 - v(vmid)) * 1e3
  let ca_out_v = (v(ca_a) + v(ca_b)) / 2
  meas tran pulled_v find ca_out_v at=1.9u
  meas tran ca_err find ca_cm_mv at=22u
  meas tran buf_err find buf_cm_mv at=22u
  meas tran int_err find int_cm_mv at=22u
  echo "start $side: ca output common mode $&pulled_v V at the end of the pull"
  echo "start $side: ca $&ca_err mV, buffer $&buf_err mV, integrator $&int_err mV"
  if abs(ca_err) > worst
    let worst = abs(ca_err)
  end
  if abs(buf_err) > worst
    let worst = abs(buf_err)
  end
  if abs(int_err) > worst
    let worst = abs(int_err)
  end
  destroy all
end
let cm_error_mv = worst
echo "cm_error_mv = $&cm_error_mv"
.endc
.end
