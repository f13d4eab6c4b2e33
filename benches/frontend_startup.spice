nisrx frontend_startup: charge amplifier output common mode 20 us after a supply ramp, outputs started at either rail
* the outputs are pulled to a rail by bench current sources while the supply ramps, then released
* at 2 us; the error is read at 22 us against the vcm pin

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

x1 vdd 0 rx_a rx_b ca_a ca_b vcm ib_ca rx_frontend
xbuffer vdd 0 ca_a ca_b buf_a buf_b vcm ib_buf rx_buffer

* integrator input network into a virtual ground at vcm
xrinta buf_a ia 0 sky130_fd_pr__res_high_po w=0.35 l=410
xrleada buf_a la 0 sky130_fd_pr__res_high_po w=0.35 l=599
xcleada la ia sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
vgnda ia vcm 0
xrintb buf_b ib 0 sky130_fd_pr__res_high_po w=0.35 l=410
xrleadb buf_b lb 0 sky130_fd_pr__res_high_po w=0.35 l=599
xcleadb lb ib sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
vgndb ib vcm 0

* rail pull during the ramp, direction set by pull (+1 to vdd, -1 to vss)
.param pull=1
ica1 0 ca_a pwl(0 {pull*300u} 2u {pull*300u} 2.1u 0)
ica2 0 ca_b pwl(0 {pull*300u} 2u {pull*300u} 2.1u 0)

.control
set noglob
save ca_a ca_b vcm
let worst = 0
foreach side 1 -1
  alterparam pull = $side
  reset
  tran 10n 22.2u uic
  let ca_cm_mv = ((v(ca_a) + v(ca_b)) / 2 - v(vcm)) * 1e3
  meas tran pulled_mv find ca_cm_mv at=1.9u
  meas tran ca_err find ca_cm_mv at=22u
  echo "start $side: $&pulled_mv mV from vcm at the end of the pull, $&ca_err mV at 22 us"
  if abs(ca_err) > worst
    let worst = abs(ca_err)
  end
  destroy all
end
let cm_error_mv = worst
echo "cm_error_mv = $&cm_error_mv"
.endc
.end
