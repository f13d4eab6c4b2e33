* panel: two rx lines of ten 300 ohm / 100 pF sections, cm to the tx line at section pos (10 is the far end,
* 0 the pin), 2 pF per section to the display common electrode (line b 1 % more), 1 pF pad per pin.
* rsec scales the line for the sensitivity sweeps. dcm lowers cm of line b, so a positive touch gives a positive output.
* the ladder resistors are noiseless so that .noise sees only the channel.

.subckt panel_line pin vcom txl cd=2p cm=2p pos=10 rsec=300
cpad pin 0 1p
cm0 txl pin {cm*(pos==0)}
r1 pin n1 {rsec} noisy=0
c1 n1 0 100p
cd1 n1 vcom {cd}
cm1 txl n1 {cm*(pos==1)}
r2 n1 n2 {rsec} noisy=0
c2 n2 0 100p
cd2 n2 vcom {cd}
cm2 txl n2 {cm*(pos==2)}
r3 n2 n3 {rsec} noisy=0
c3 n3 0 100p
cd3 n3 vcom {cd}
cm3 txl n3 {cm*(pos==3)}
r4 n3 n4 {rsec} noisy=0
c4 n4 0 100p
cd4 n4 vcom {cd}
cm4 txl n4 {cm*(pos==4)}
r5 n4 n5 {rsec} noisy=0
c5 n5 0 100p
cd5 n5 vcom {cd}
cm5 txl n5 {cm*(pos==5)}
r6 n5 n6 {rsec} noisy=0
c6 n6 0 100p
cd6 n6 vcom {cd}
cm6 txl n6 {cm*(pos==6)}
r7 n6 n7 {rsec} noisy=0
c7 n7 0 100p
cd7 n7 vcom {cd}
cm7 txl n7 {cm*(pos==7)}
r8 n7 n8 {rsec} noisy=0
c8 n8 0 100p
cd8 n8 vcom {cd}
cm8 txl n8 {cm*(pos==8)}
r9 n8 n9 {rsec} noisy=0
c9 n9 0 100p
cd9 n9 vcom {cd}
cm9 txl n9 {cm*(pos==9)}
r10 n9 far {rsec} noisy=0
c10 far 0 100p
cd10 far vcom {cd}
cm10 txl far {cm*(pos==10)}
.ends

.subckt panel txl vcom rx_a rx_b cma=2p cmb=2p pos=10 rsec=300
xa rx_a vcom txl panel_line cd=2p cm={cma} pos={pos} rsec={rsec}
xb rx_b vcom txl panel_line cd=2.02p cm={cmb} pos={pos} rsec={rsec}
.ends
* tx driver: 3.3 v from 200 ohm with 20 ns edges, following the channel's tx output
.subckt tx_driver tx txl
atxin [tx] [txd] txadc
atxout [txd] [txs] txdac
rtx txs txl 200
.model txadc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1n fall_delay=1n
.model txdac dac_bridge out_low=0 out_high={vtx} t_rise=20n t_fall=20n
.ends
