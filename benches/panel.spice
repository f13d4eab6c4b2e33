* panel: two rx lines of ten 300 ohm / 100 pF sections, cm at the far end,
* 2 pF per section to the display common electrode (line b 1 % more), 1 pF pad per pin.
* dcm lowers cm of line b, so a positive touch gives a positive output.
* the ladder resistors are noiseless so that .noise sees only the channel.

.subckt panel_line pin far vcom cd=2p
r1 pin n1 300 noisy=0
c1 n1 0 100p
cd1 n1 vcom {cd}
r2 n1 n2 300 noisy=0
c2 n2 0 100p
cd2 n2 vcom {cd}
r3 n2 n3 300 noisy=0
c3 n3 0 100p
cd3 n3 vcom {cd}
r4 n3 n4 300 noisy=0
c4 n4 0 100p
cd4 n4 vcom {cd}
r5 n4 n5 300 noisy=0
c5 n5 0 100p
cd5 n5 vcom {cd}
r6 n5 n6 300 noisy=0
c6 n6 0 100p
cd6 n6 vcom {cd}
r7 n6 n7 300 noisy=0
c7 n7 0 100p
cd7 n7 vcom {cd}
r8 n7 n8 300 noisy=0
c8 n8 0 100p
cd8 n8 vcom {cd}
r9 n8 n9 300 noisy=0
c9 n9 0 100p
cd9 n9 vcom {cd}
r10 n9 far 300 noisy=0
c10 far 0 100p
cd10 far vcom {cd}
cpad pin 0 1p
.ends

.subckt panel txl vcom rx_a rx_b cma=2p cmb=2p
xa rx_a fara vcom panel_line cd=2p
xb rx_b farb vcom panel_line cd=2.02p
cma txl fara {cma}
cmb txl farb {cmb}
.ends

* the same panel with both cm at the pin end, for a tx line that crosses next to the pins
.subckt panel_near txl vcom rx_a rx_b cma=2p cmb=2p
xa rx_a fara vcom panel_line cd=2p
xb rx_b farb vcom panel_line cd=2.02p
cma txl rx_a {cma}
cmb txl rx_b {cmb}
.ends

* tx driver: 3.3 v from 200 ohm with 20 ns edges, following the channel's tx output
.subckt tx_driver tx txl
atxin [tx] [txd] txadc
atxout [txd] [txs] txdac
rtx txs txl 200
.model txadc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1n fall_delay=1n
.model txdac dac_bridge out_low=0 out_high={vtx} t_rise=20n t_fall=20n
.ends
