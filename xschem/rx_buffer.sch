v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 0 0 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 0 20 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} 0 40 0 0 {name=p3 lab=in_a}
C {devices/iopin.sym} 0 60 0 0 {name=p4 lab=in_b}
C {devices/iopin.sym} 0 80 0 0 {name=p5 lab=out_a}
C {devices/iopin.sym} 0 100 0 0 {name=p6 lab=out_b}
C {devices/iopin.sym} 0 120 0 0 {name=p7 lab=vcm}
C {devices/iopin.sym} 0 140 0 0 {name=p8 lab=ib}
T {bias} 300 -60 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=Mb0 W=2 L=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l1 lab=ib}
C {devices/lab_pin.sym} 280 0 0 0 {name=l2 lab=ib}
C {devices/lab_pin.sym} 320 30 0 0 {name=l3 lab=vss}
C {devices/lab_pin.sym} 320 0 0 0 {name=l4 lab=vss}
T {2/2: 5 uA diode from rx_bias} 360 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 0 0 0 {name=Mb1 W=4 L=2 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 840 -30 0 0 {name=l5 lab=bp}
C {devices/lab_pin.sym} 800 0 0 0 {name=l6 lab=ib}
C {devices/lab_pin.sym} 840 30 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 840 0 0 0 {name=l8 lab=vss}
T {4/2: 10 uA into bp} 880 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1340 0 0 0 {name=Mb2 W=4 L=1 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1360 -30 0 0 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 1320 0 0 0 {name=l10 lab=bp}
C {devices/lab_pin.sym} 1360 30 0 0 {name=l11 lab=bp}
C {devices/lab_pin.sym} 1360 0 0 0 {name=l12 lab=vdd}
T {4/1: 10 uA reference for the pfet sources} 1400 -20 0 0 0.2 0.2 {}
T {input stage} 300 140 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 200 0 0 {name=Mt W=20 L=1 nf=2 mult=1 ad=2.9 as=5.8 pd=20.58 ps=41.16 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 170 0 0 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 280 200 0 0 {name=l14 lab=bp}
C {devices/lab_pin.sym} 320 230 0 0 {name=l15 lab=tail}
C {devices/lab_pin.sym} 320 200 0 0 {name=l16 lab=vdd}
T {50 uA tail} 360 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 820 200 0 0 {name=M1a W=120 L=1 nf=12 mult=1 ad=17.4 as=20.3 pd=123.48 ps=144.06 nrd=0.0024 nrs=0.0024 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 840 170 0 0 {name=l17 lab=tail}
C {devices/lab_pin.sym} 800 200 0 0 {name=l18 lab=gate_a}
C {devices/lab_pin.sym} 840 230 0 0 {name=l19 lab=da}
C {devices/lab_pin.sym} 840 200 0 0 {name=l20 lab=tail}
T {120/1: largest pair that keeps 10 MHz, 2.2 mV sigma} 880 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1340 200 0 0 {name=M1b W=120 L=1 nf=12 mult=1 ad=17.4 as=20.3 pd=123.48 ps=144.06 nrd=0.0024 nrs=0.0024 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1360 170 0 0 {name=l21 lab=tail}
C {devices/lab_pin.sym} 1320 200 0 0 {name=l22 lab=gate_b}
C {devices/lab_pin.sym} 1360 230 0 0 {name=l23 lab=db}
C {devices/lab_pin.sym} 1360 200 0 0 {name=l24 lab=tail}
T {matched to M1a} 1400 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1860 200 0 0 {name=M3a W=16 L=1 nf=5 mult=1 ad=2.784 as=2.784 pd=20.94 ps=20.94 nrd=0.0181 nrs=0.0181 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1880 170 0 0 {name=l25 lab=da}
C {devices/lab_pin.sym} 1840 200 0 0 {name=l26 lab=cmfb_gate}
C {devices/lab_pin.sym} 1880 230 0 0 {name=l27 lab=vss}
C {devices/lab_pin.sym} 1880 200 0 0 {name=l28 lab=vss}
T {16/1 in 3.2 um fingers like M8a: exact mirror ratio, and a low gate voltage that leaves M7a, M7b in saturation at 1.62 V} 1920 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2380 200 0 0 {name=M3b W=16 L=1 nf=5 mult=1 ad=2.784 as=2.784 pd=20.94 ps=20.94 nrd=0.0181 nrs=0.0181 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2400 170 0 0 {name=l29 lab=db}
C {devices/lab_pin.sym} 2360 200 0 0 {name=l30 lab=cmfb_gate}
C {devices/lab_pin.sym} 2400 230 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 2400 200 0 0 {name=l32 lab=vss}
T {matched to M3a} 2440 180 0 0 0.2 0.2 {}
T {loop probes} 2380 340 0 0 0.3 0.3 {}
C {devices/vsource.sym} 2380 400 0 0 {name=Vloopa value="dc 0 ac 0" savecurrent=false}
C {devices/lab_pin.sym} 2380 370 0 0 {name=l400 lab=gate_a}
C {devices/lab_pin.sym} 2380 430 0 0 {name=l401 lab=sum_a}
C {devices/isource.sym} 2900 400 0 0 {name=Iloopa value="dc 0 ac 0"}
C {devices/lab_pin.sym} 2900 370 0 0 {name=l402 lab=vss}
C {devices/lab_pin.sym} 2900 430 0 0 {name=l403 lab=gate_a}
C {devices/vsource.sym} 3420 400 0 0 {name=Vloopb value="dc 0 ac 0" savecurrent=false}
C {devices/lab_pin.sym} 3420 370 0 0 {name=l404 lab=gate_b}
C {devices/lab_pin.sym} 3420 430 0 0 {name=l405 lab=sum_b}
C {devices/isource.sym} 3940 400 0 0 {name=Iloopb value="dc 0 ac 0"}
C {devices/lab_pin.sym} 3940 370 0 0 {name=l406 lab=vss}
C {devices/lab_pin.sym} 3940 430 0 0 {name=l407 lab=gate_b}
C {devices/vsource.sym} 4460 400 0 0 {name=Vloopc value="dc 0 ac 0" savecurrent=false}
C {devices/lab_pin.sym} 4460 370 0 0 {name=l408 lab=cmfb_gate}
C {devices/lab_pin.sym} 4460 430 0 0 {name=l409 lab=cmfb}
C {devices/isource.sym} 4980 400 0 0 {name=Iloopc value="dc 0 ac 0"}
C {devices/lab_pin.sym} 4980 370 0 0 {name=l410 lab=vss}
C {devices/lab_pin.sym} 4980 430 0 0 {name=l411 lab=cmfb_gate}
T {0 V and 0 A outside the loop benches} 2440 380 0 0 0.2 0.2 {}
T {output stage} 300 340 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 400 0 0 {name=M4a W=8 L=0.5 nf=2 mult=1 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 370 0 0 {name=l33 lab=out_b}
C {devices/lab_pin.sym} 280 400 0 0 {name=l34 lab=da}
C {devices/lab_pin.sym} 320 430 0 0 {name=l35 lab=vss}
C {devices/lab_pin.sym} 320 400 0 0 {name=l36 lab=vss}
T {35 uA, gm 0.4 mS} 360 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 400 0 0 {name=M4b W=8 L=0.5 nf=2 mult=1 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 840 370 0 0 {name=l37 lab=out_a}
C {devices/lab_pin.sym} 800 400 0 0 {name=l38 lab=db}
C {devices/lab_pin.sym} 840 430 0 0 {name=l39 lab=vss}
C {devices/lab_pin.sym} 840 400 0 0 {name=l40 lab=vss}
T {matched to M4a} 880 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1340 400 0 0 {name=M5a W=14 L=1 nf=2 mult=1 ad=2.03 as=4.06 pd=14.58 ps=29.16 nrd=0.0207 nrs=0.0207 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1360 370 0 0 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 1320 400 0 0 {name=l42 lab=bp}
C {devices/lab_pin.sym} 1360 430 0 0 {name=l43 lab=out_b}
C {devices/lab_pin.sym} 1360 400 0 0 {name=l44 lab=vdd}
T {35 uA source} 1400 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1860 400 0 0 {name=M5b W=14 L=1 nf=2 mult=1 ad=2.03 as=4.06 pd=14.58 ps=29.16 nrd=0.0207 nrs=0.0207 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1880 370 0 0 {name=l45 lab=vdd}
C {devices/lab_pin.sym} 1840 400 0 0 {name=l46 lab=bp}
C {devices/lab_pin.sym} 1880 430 0 0 {name=l47 lab=out_a}
C {devices/lab_pin.sym} 1880 400 0 0 {name=l48 lab=vdd}
T {miller compensation} 300 540 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 600 0 0 {name=Cca model=cap_mim_m3_1 W=13.45 L=13.45 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 570 0 0 {name=l49 lab=out_b}
C {devices/lab_pin.sym} 300 630 0 0 {name=l50 lab=za}
T {0.37 pF: 11 MHz loop crossover with rx_frontend as source} 360 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 820 600 0 0 {name=Rza W=0.35 L=7.07 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 820 570 0 0 {name=l51 lab=za}
C {devices/lab_pin.sym} 820 630 0 0 {name=l52 lab=da}
C {devices/lab_pin.sym} 800 600 0 0 {name=l53 lab=vss}
T {8 k: left-half-plane zero near 70 MHz, phase lead at the crossover} 880 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1340 600 0 0 {name=Ccb model=cap_mim_m3_1 W=13.45 L=13.45 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1340 570 0 0 {name=l54 lab=out_a}
C {devices/lab_pin.sym} 1340 630 0 0 {name=l55 lab=zb}
C {sky130_fd_pr/res_high_po.sym} 1860 600 0 0 {name=Rzb W=0.35 L=7.07 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1860 570 0 0 {name=l56 lab=zb}
C {devices/lab_pin.sym} 1860 630 0 0 {name=l57 lab=db}
C {devices/lab_pin.sym} 1840 600 0 0 {name=l58 lab=vss}
T {gain resistors, 40 k units} 300 740 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 300 800 0 0 {name=Ria W=0.35 L=39.24 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 770 0 0 {name=l59 lab=in_a}
C {devices/lab_pin.sym} 300 830 0 0 {name=l60 lab=sum_a}
C {devices/lab_pin.sym} 280 800 0 0 {name=l61 lab=vss}
T {40 k} 360 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 820 800 0 0 {name=Rib W=0.35 L=39.24 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 820 770 0 0 {name=l62 lab=in_b}
C {devices/lab_pin.sym} 820 830 0 0 {name=l63 lab=sum_b}
C {devices/lab_pin.sym} 800 800 0 0 {name=l64 lab=vss}
T {40 k} 880 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 1000 0 0 {name=Rfa1 W=0.35 L=39.24 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 970 0 0 {name=l65 lab=fa1}
C {devices/lab_pin.sym} 300 1030 0 0 {name=l66 lab=sum_a}
C {devices/lab_pin.sym} 280 1000 0 0 {name=l67 lab=vss}
T {400 k as ten 40 k units} 360 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 820 1000 0 0 {name=Rfa2 W=0.35 L=39.24 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 820 970 0 0 {name=l68 lab=fa2}
C {devices/lab_pin.sym} 820 1030 0 0 {name=l69 lab=fa1}
C {devices/lab_pin.sym} 800 1000 0 0 {name=l70 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1340 1000 0 0 {name=Rfa3 W=0.35 L=39.24 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1340 970 0 0 {name=l71 lab=fa3}
C {devices/lab_pin.sym} 1340 1030 0 0 {name=l72 lab=fa2}
C {devices/lab_pin.sym} 1320 1000 0 0 {name=l73 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1860 1000 0 0 {name=Rfa4 W=0.35 L=39.24 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1860 970 0 0 {name=l74 lab=fa4}
C {devices/lab_pin.sym} 1860 1030 0 0 {name=l75 lab=fa3}
C {devices/lab_pin.sym} 1840 1000 0 0 {name=l76 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2380 1000 0 0 {name=Rfa5 W=0.35 L=39.24 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2380 970 0 0 {name=l77 lab=fa5}
C {devices/lab_pin.sym} 2380 1030 0 0 {name=l78 lab=fa4}
C {devices/lab_pin.sym} 2360 1000 0 0 {name=l79 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2900 1000 0 0 {name=Rfa6 W=0.35 L=39.24 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2900 970 0 0 {name=l80 lab=fa6}
C {devices/lab_pin.sym} 2900 1030 0 0 {name=l81 lab=fa5}
C {devices/lab_pin.sym} 2880 1000 0 0 {name=l82 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 300 1200 0 0 {name=Rfa7 W=0.35 L=39.24 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 1170 0 0 {name=l83 lab=fa7}
C {devices/lab_pin.sym} 300 1230 0 0 {name=l84 lab=fa6}
C {devices/lab_pin.sym} 280 1200 0 0 {name=l85 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 820 1200 0 0 {name=Rfa8 W=0.35 L=39.24 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 820 1170 0 0 {name=l86 lab=fa8}
C {devices/lab_pin.sym} 820 1230 0 0 {name=l87 lab=fa7}
C {devices/lab_pin.sym} 800 1200 0 0 {name=l88 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1340 1200 0 0 {name=Rfa9 W=0.35 L=39.24 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1340 1170 0 0 {name=l89 lab=fa9}
C {devices/lab_pin.sym} 1340 1230 0 0 {name=l90 lab=fa8}
C {devices/lab_pin.sym} 1320 1200 0 0 {name=l91 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1860 1200 0 0 {name=Rfa10 W=0.35 L=39.24 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1860 1170 0 0 {name=l92 lab=out_a}
C {devices/lab_pin.sym} 1860 1230 0 0 {name=l93 lab=fa9}
C {devices/lab_pin.sym} 1840 1200 0 0 {name=l94 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 300 1400 0 0 {name=Rfb1 W=0.35 L=39.24 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 1370 0 0 {name=l95 lab=fb1}
C {devices/lab_pin.sym} 300 1430 0 0 {name=l96 lab=sum_b}
C {devices/lab_pin.sym} 280 1400 0 0 {name=l97 lab=vss}
T {400 k as ten 40 k units} 360 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 820 1400 0 0 {name=Rfb2 W=0.35 L=39.24 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 820 1370 0 0 {name=l98 lab=fb2}
C {devices/lab_pin.sym} 820 1430 0 0 {name=l99 lab=fb1}
C {devices/lab_pin.sym} 800 1400 0 0 {name=l100 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1340 1400 0 0 {name=Rfb3 W=0.35 L=39.24 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1340 1370 0 0 {name=l101 lab=fb3}
C {devices/lab_pin.sym} 1340 1430 0 0 {name=l102 lab=fb2}
C {devices/lab_pin.sym} 1320 1400 0 0 {name=l103 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1860 1400 0 0 {name=Rfb4 W=0.35 L=39.24 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1860 1370 0 0 {name=l104 lab=fb4}
C {devices/lab_pin.sym} 1860 1430 0 0 {name=l105 lab=fb3}
C {devices/lab_pin.sym} 1840 1400 0 0 {name=l106 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2380 1400 0 0 {name=Rfb5 W=0.35 L=39.24 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2380 1370 0 0 {name=l107 lab=fb5}
C {devices/lab_pin.sym} 2380 1430 0 0 {name=l108 lab=fb4}
C {devices/lab_pin.sym} 2360 1400 0 0 {name=l109 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2900 1400 0 0 {name=Rfb6 W=0.35 L=39.24 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2900 1370 0 0 {name=l110 lab=fb6}
C {devices/lab_pin.sym} 2900 1430 0 0 {name=l111 lab=fb5}
C {devices/lab_pin.sym} 2880 1400 0 0 {name=l112 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 300 1600 0 0 {name=Rfb7 W=0.35 L=39.24 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 1570 0 0 {name=l113 lab=fb7}
C {devices/lab_pin.sym} 300 1630 0 0 {name=l114 lab=fb6}
C {devices/lab_pin.sym} 280 1600 0 0 {name=l115 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 820 1600 0 0 {name=Rfb8 W=0.35 L=39.24 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 820 1570 0 0 {name=l116 lab=fb8}
C {devices/lab_pin.sym} 820 1630 0 0 {name=l117 lab=fb7}
C {devices/lab_pin.sym} 800 1600 0 0 {name=l118 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1340 1600 0 0 {name=Rfb9 W=0.35 L=39.24 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1340 1570 0 0 {name=l119 lab=fb9}
C {devices/lab_pin.sym} 1340 1630 0 0 {name=l120 lab=fb8}
C {devices/lab_pin.sym} 1320 1600 0 0 {name=l121 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1860 1600 0 0 {name=Rfb10 W=0.35 L=39.24 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1860 1570 0 0 {name=l122 lab=out_b}
C {devices/lab_pin.sym} 1860 1630 0 0 {name=l123 lab=fb9}
C {devices/lab_pin.sym} 1840 1600 0 0 {name=l124 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 1800 0 0 {name=Cfa model=cap_mim_m3_1 W=3.72 L=3.72 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 1770 0 0 {name=l125 lab=out_a}
C {devices/lab_pin.sym} 300 1830 0 0 {name=l126 lab=sum_a}
T {30 fF: cancels the summing-node pole of the wide pair with the 12 k of rx_frontend at 10 MHz in series with Ria} 360 1780 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 820 1800 0 0 {name=Cfb model=cap_mim_m3_1 W=3.72 L=3.72 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 820 1770 0 0 {name=l127 lab=out_b}
C {devices/lab_pin.sym} 820 1830 0 0 {name=l128 lab=sum_b}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1340 1800 0 0 {name=Cia model=cap_mim_m3_1 W=12.1 L=12.1 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1340 1770 0 0 {name=l420 lab=in_a}
C {devices/lab_pin.sym} 1340 1830 0 0 {name=l421 lab=sum_a}
T {300 fF: Ria Cia = Rfa Cfa, so the gain stays flat past the crossover} 1400 1780 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1860 1800 0 0 {name=Cib model=cap_mim_m3_1 W=12.1 L=12.1 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1860 1770 0 0 {name=l422 lab=in_b}
C {devices/lab_pin.sym} 1860 1830 0 0 {name=l423 lab=sum_b}
T {common-mode feedback} 300 1940 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 300 2000 0 0 {name=Rsa W=0.35 L=200 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 1970 0 0 {name=l129 lab=out_a}
C {devices/lab_pin.sym} 300 2030 0 0 {name=l130 lab=cms}
C {devices/lab_pin.sym} 280 2000 0 0 {name=l131 lab=vss}
T {200 k sense} 360 1980 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 820 2000 0 0 {name=Rsb W=0.35 L=200 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 820 1970 0 0 {name=l132 lab=out_b}
C {devices/lab_pin.sym} 820 2030 0 0 {name=l133 lab=cms}
C {devices/lab_pin.sym} 800 2000 0 0 {name=l134 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1340 2000 0 0 {name=Csa model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1340 1970 0 0 {name=l135 lab=out_a}
C {devices/lab_pin.sym} 1340 2030 0 0 {name=l136 lab=cms}
T {50 fF: fast path around the sense} 1400 1980 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1860 2000 0 0 {name=Csb model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1860 1970 0 0 {name=l137 lab=out_b}
C {devices/lab_pin.sym} 1860 2030 0 0 {name=l138 lab=cms}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2380 2000 0 0 {name=M6 W=8 L=1 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2400 1970 0 0 {name=l139 lab=vdd}
C {devices/lab_pin.sym} 2360 2000 0 0 {name=l140 lab=bp}
C {devices/lab_pin.sym} 2400 2030 0 0 {name=l141 lab=ctail}
C {devices/lab_pin.sym} 2400 2000 0 0 {name=l142 lab=vdd}
T {20 uA} 2440 1980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2900 2000 0 0 {name=M7a W=8 L=0.5 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2920 1970 0 0 {name=l143 lab=ctail}
C {devices/lab_pin.sym} 2880 2000 0 0 {name=l144 lab=cms}
C {devices/lab_pin.sym} 2920 2030 0 0 {name=l145 lab=cmfb}
C {devices/lab_pin.sym} 2920 2000 0 0 {name=l146 lab=ctail}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 2200 0 0 {name=M7b W=8 L=0.5 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 2170 0 0 {name=l147 lab=ctail}
C {devices/lab_pin.sym} 280 2200 0 0 {name=l148 lab=vcm}
C {devices/lab_pin.sym} 320 2230 0 0 {name=l149 lab=cx}
C {devices/lab_pin.sym} 320 2200 0 0 {name=l150 lab=ctail}
C {sky130_fd_pr/nfet_01v8.sym} 820 2200 0 0 {name=M8a W=6.4 L=1 nf=2 mult=1 ad=0.928 as=1.856 pd=6.98 ps=13.96 nrd=0.0453 nrs=0.0453 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 840 2170 0 0 {name=l151 lab=cmfb}
C {devices/lab_pin.sym} 800 2200 0 0 {name=l152 lab=cmfb}
C {devices/lab_pin.sym} 840 2230 0 0 {name=l153 lab=vss}
C {devices/lab_pin.sym} 840 2200 0 0 {name=l154 lab=vss}
T {10 uA, 2/5 of a load, same finger width} 880 2180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1340 2200 0 0 {name=M8b W=6.4 L=1 nf=2 mult=1 ad=0.928 as=1.856 pd=6.98 ps=13.96 nrd=0.0453 nrs=0.0453 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1360 2170 0 0 {name=l155 lab=cx}
C {devices/lab_pin.sym} 1320 2200 0 0 {name=l156 lab=cx}
C {devices/lab_pin.sym} 1360 2230 0 0 {name=l157 lab=vss}
C {devices/lab_pin.sym} 1360 2200 0 0 {name=l158 lab=vss}
T {wire loads} 300 2340 0 0 0.3 0.3 {}
C {devices/capa.sym} 300 2400 0 0 {name=cw1 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 300 2370 0 0 {name=l159 lab=sum_a}
C {devices/lab_pin.sym} 300 2430 0 0 {name=l160 lab=vss}
C {devices/capa.sym} 820 2400 0 0 {name=cw2 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 820 2370 0 0 {name=l161 lab=sum_b}
C {devices/lab_pin.sym} 820 2430 0 0 {name=l162 lab=vss}
C {devices/capa.sym} 1340 2400 0 0 {name=cw3 m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1340 2370 0 0 {name=l163 lab=out_a}
C {devices/lab_pin.sym} 1340 2430 0 0 {name=l164 lab=vss}
C {devices/capa.sym} 1860 2400 0 0 {name=cw4 m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1860 2370 0 0 {name=l165 lab=out_b}
C {devices/lab_pin.sym} 1860 2430 0 0 {name=l166 lab=vss}
T {offset servo} 300 2540 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 300 2600 0 0 {name=Rxa W=0.35 L=200 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 2570 0 0 {name=l167 lab=out_a}
C {devices/lab_pin.sym} 300 2630 0 0 {name=l168 lab=sna}
C {devices/lab_pin.sym} 280 2600 0 0 {name=l169 lab=vss}
T {200 k: keeps the sense gates off the output} 360 2580 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 820 2600 0 0 {name=Rxb W=0.35 L=200 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 820 2570 0 0 {name=l170 lab=out_b}
C {devices/lab_pin.sym} 820 2630 0 0 {name=l171 lab=snb}
C {devices/lab_pin.sym} 800 2600 0 0 {name=l172 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1340 2600 0 0 {name=Mst W=0.42 L=20 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1360 2570 0 0 {name=l173 lab=vdd}
C {devices/lab_pin.sym} 1320 2600 0 0 {name=l174 lab=bp}
C {devices/lab_pin.sym} 1360 2630 0 0 {name=l175 lab=stail}
C {devices/lab_pin.sym} 1360 2600 0 0 {name=l176 lab=vdd}
T {0.42/20: 50 nA from bp, sets the servo gm} 1400 2580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 2800 0 0 {name=Ms1a W=20 L=16 nf=2 mult=1 ad=5.8 as=5.8 pd=41.16 ps=41.16 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 2770 0 0 {name=l177 lab=stail}
C {devices/lab_pin.sym} 280 2800 0 0 {name=l178 lab=sna}
C {devices/lab_pin.sym} 320 2830 0 0 {name=l179 lab=nm}
C {devices/lab_pin.sym} 320 2800 0 0 {name=l180 lab=stail}
T {20/16: sets the output offset} 360 2780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 820 2800 0 0 {name=Ms1b W=20 L=16 nf=2 mult=1 ad=5.8 as=5.8 pd=41.16 ps=41.16 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 840 2770 0 0 {name=l181 lab=stail}
C {devices/lab_pin.sym} 800 2800 0 0 {name=l182 lab=snb}
C {devices/lab_pin.sym} 840 2830 0 0 {name=l183 lab=vc}
C {devices/lab_pin.sym} 840 2800 0 0 {name=l184 lab=stail}
T {matched to Ms1a} 880 2780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1340 2800 0 0 {name=Mn1 W=3 L=20 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1360 2770 0 0 {name=l185 lab=nm}
C {devices/lab_pin.sym} 1320 2800 0 0 {name=l186 lab=nm}
C {devices/lab_pin.sym} 1360 2830 0 0 {name=l187 lab=vss}
C {devices/lab_pin.sym} 1360 2800 0 0 {name=l188 lab=vss}
T {3/20: lifts vc and nr for the headroom of Mj1, Mj2} 1400 2780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1860 2800 0 0 {name=Mn2 W=3 L=20 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1880 2770 0 0 {name=l189 lab=vc}
C {devices/lab_pin.sym} 1840 2800 0 0 {name=l190 lab=nm}
C {devices/lab_pin.sym} 1880 2830 0 0 {name=l191 lab=vss}
C {devices/lab_pin.sym} 1880 2800 0 0 {name=l192 lab=vss}
T {matched to Mn1} 1920 2780 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 3000 0 0 {name=Cint model=cap_mim_m3_1 W=140 L=140 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 2970 0 0 {name=l193 lab=vc}
C {devices/lab_pin.sym} 300 3030 0 0 {name=l194 lab=vss}
T {40 pF: with Rd, servo corner near 400 Hz, clear of a 100 kHz tx} 360 2980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 820 3000 0 0 {name=Mjt W=8 L=2 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 840 2970 0 0 {name=l195 lab=vdd}
C {devices/lab_pin.sym} 800 3000 0 0 {name=l196 lab=jb}
C {devices/lab_pin.sym} 840 3030 0 0 {name=l197 lab=jtail}
C {devices/lab_pin.sym} 840 3000 0 0 {name=l198 lab=vdd}
T {8/2: 0.33 uA from Mjb at low overdrive, 130 mV of correction range with the headroom left at slow_cold} 880 2980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1340 3000 0 0 {name=Mj1 W=0.84 L=4 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1360 2970 0 0 {name=l199 lab=jtail}
C {devices/lab_pin.sym} 1320 3000 0 0 {name=l200 lab=vc}
C {devices/lab_pin.sym} 1360 3030 0 0 {name=l201 lab=sum_b}
C {devices/lab_pin.sym} 1360 3000 0 0 {name=l202 lab=vdd}
T {0.84/4: drives the summing node, which carries no signal, well at vdd: body effect lifts jtail where vdd is high} 1400 2980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1860 3000 0 0 {name=Mj2 W=0.84 L=4 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1880 2970 0 0 {name=l203 lab=jtail}
C {devices/lab_pin.sym} 1840 3000 0 0 {name=l204 lab=nr}
C {devices/lab_pin.sym} 1880 3030 0 0 {name=l205 lab=sum_a}
C {devices/lab_pin.sym} 1880 3000 0 0 {name=l206 lab=vdd}
T {matched to Mj1} 1920 2980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 3200 0 0 {name=Mrt W=0.42 L=20 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 3170 0 0 {name=l207 lab=vdd}
C {devices/lab_pin.sym} 280 3200 0 0 {name=l208 lab=bp}
C {devices/lab_pin.sym} 320 3230 0 0 {name=l209 lab=nr}
C {devices/lab_pin.sym} 320 3200 0 0 {name=l210 lab=vdd}
T {same as Mst} 360 3180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 3200 0 0 {name=Mn3 W=6 L=20 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.0483 nrs=0.0483 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 840 3170 0 0 {name=l211 lab=nr}
C {devices/lab_pin.sym} 800 3200 0 0 {name=l212 lab=nr}
C {devices/lab_pin.sym} 840 3230 0 0 {name=l213 lab=vss}
C {devices/lab_pin.sym} 840 3200 0 0 {name=l214 lab=vss}
T {replica of Mn1 at twice its current: quiet reference for Mj2} 880 3180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1340 3200 0 0 {name=Mjb W=8 L=2 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1360 3170 0 0 {name=l303 lab=vdd}
C {devices/lab_pin.sym} 1320 3200 0 0 {name=l304 lab=jb}
C {devices/lab_pin.sym} 1360 3230 0 0 {name=l305 lab=jb}
C {devices/lab_pin.sym} 1360 3200 0 0 {name=l306 lab=vdd}
T {8/2 diode for Mjt, near weak inversion} 1400 3180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1860 3200 0 0 {name=Mnjb W=0.5 L=8 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1880 3170 0 0 {name=l307 lab=jb}
C {devices/lab_pin.sym} 1840 3200 0 0 {name=l308 lab=ib}
C {devices/lab_pin.sym} 1880 3230 0 0 {name=l309 lab=vss}
C {devices/lab_pin.sym} 1880 3200 0 0 {name=l310 lab=vss}
T {0.5/8: 0.33 uA from the 5 uA diode, servo corner 430 to 490 Hz} 1920 3180 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2600 2600 0 0 {name=Rd W=0.35 L=267 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2600 2570 0 0 {name=l300 lab=sna}
C {devices/lab_pin.sym} 2600 2630 0 0 {name=l301 lab=snb}
C {devices/lab_pin.sym} 2580 2600 0 0 {name=l302 lab=vss}
T {267 k across the sense gates: 0.4 of the output difference reaches the servo. a faster servo lowered the 100 kHz charge by 4 %} 2660 2580 0 0 0.2 0.2 {}
