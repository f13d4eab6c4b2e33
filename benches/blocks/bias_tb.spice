rx_bias operating point and output compliance
x1 vdd 0 iref ib_ca ib_buf ib_int ib_cana ib_canb vcm vmid rx_bias
vdd vdd 0 {vdd}
iref 0 iref 5u

* each output into a stand-in for its diode
vca ib_ca 0 0.6
vbuf ib_buf 0 0.6
vint ib_int 0 0.6
vcana ib_cana 0 0.6
vcanb ib_canb 0 0.6

.control
save vdd#branch vca#branch vbuf#branch vint#branch vcana#branch vcanb#branch vcm vmid
op
let idd = -i(vdd)*1e6
let ca = i(vca)*1e6
let buf = i(vbuf)*1e6
let int = i(vint)*1e6
let cana = i(vcana)*1e6
let canb = i(vcanb)*1e6
let cm = v(vcm)
let mid = v(vmid)
echo "idd_ua = $&idd"
echo "ib_ca_ua = $&ca"
echo "ib_buf_ua = $&buf"
echo "ib_int_ua = $&int"
echo "ib_cana_ua = $&cana"
echo "ib_canb_ua = $&canb"
echo "vcm_v = $&cm"
echo "vmid_v = $&mid"

* compliance of one output, 0.3 to 1.0 v
dc vca 0.3 1.0 0.01
let iout = i(vca)*1e6
meas dc ib_ca_sweep_ua find iout at=0.6
let span = (vecmax(iout) - vecmin(iout))/ib_ca_sweep_ua*100
echo "compliance_pct = $&span"
.endc
.end
