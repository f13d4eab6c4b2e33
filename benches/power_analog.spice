nisrx power, analog part: supply power of the running channel over two 8-period frames
* the controller runs as XSPICE gates and draws nothing; tools/power_bench.py adds its standard cells
* averaged between the first and third valid edges, so over two whole frame cycles
.param dcm=300f code=0 rate=1 len=0 cal_en=0 votes=0 vdisplay=0 tdisplay=0 delay=3 lead=2
.include benches/stimulus.spice
xpanel txl vcom rx_a rx_b panel cma=2p cmb={2p-dcm}

.control
save valid vdd vdd#branch
tran 10n 77u 0 100n
meas tran tfirst when v(valid)=0.9 rise=1
meas tran tthird when v(valid)=0.9 rise=3
meas tran supply avg i(vdd) from=$&tfirst to=$&tthird
meas tran rail avg v(vdd) from=$&tfirst to=$&tthird
let analog_mw = -1000 * supply * rail
echo "analog_mw = $&analog_mw"
.endc
.end
