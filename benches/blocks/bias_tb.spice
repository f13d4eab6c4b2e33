bias placeholder
x1 vdd 0 iref ib_ca ib_buf ib_int ib_cana ib_canb vcm vmid rx_bias
vdd vdd 0 {vdd}
.control
op
echo "ok = 1"
.endc
.end
