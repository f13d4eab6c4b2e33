v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 0 0 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 0 20 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} 0 40 0 0 {name=p3 lab=pin}
C {devices/iopin.sym} 0 60 0 0 {name=p4 lab=cph}
C {devices/iopin.sym} 0 80 0 0 {name=p5 lab=b4}
C {devices/iopin.sym} 0 100 0 0 {name=p6 lab=b3}
C {devices/iopin.sym} 0 120 0 0 {name=p7 lab=b2}
C {devices/iopin.sym} 0 140 0 0 {name=p8 lab=b1}
C {devices/iopin.sym} 0 160 0 0 {name=p9 lab=b0}
C {devices/iopin.sym} 0 180 0 0 {name=p10 lab=bh}
C {devices/iopin.sym} 0 200 0 0 {name=p11 lab=ib}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=MNB W=4 L=1 nf=2 mult=1 ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {4/1: diode for the 5 ua from rx_bias} 370 -50 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l1 lab=ib}
C {devices/lab_pin.sym} 280 0 0 0 {name=l2 lab=ib}
C {devices/lab_pin.sym} 320 30 0 1 {name=l3 lab=vss}
C {devices/lab_pin.sym} 320 0 0 1 {name=l4 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 620 0 0 0 {name=MNM W=2 L=1 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {half of MNB: 2.5 ua} 690 -50 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 640 -30 0 1 {name=l5 lab=vbp}
C {devices/lab_pin.sym} 600 0 0 0 {name=l6 lab=ib}
C {devices/lab_pin.sym} 640 30 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 640 0 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 940 0 0 0 {name=MPD W=2 L=1 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {2/1: pfet diode at 2.5 ua} 1010 -50 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 960 -30 0 1 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 920 0 0 0 {name=l10 lab=vbp}
C {devices/lab_pin.sym} 960 30 0 1 {name=l11 lab=vbp}
C {devices/lab_pin.sym} 960 0 0 1 {name=l12 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1260 0 0 0 {name=MP1 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {cph input inverter} 1330 -50 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1280 -30 0 1 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 1240 0 0 0 {name=l14 lab=cph}
C {devices/lab_pin.sym} 1280 30 0 1 {name=l15 lab=cphn}
C {devices/lab_pin.sym} 1280 0 0 1 {name=l16 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1580 0 0 0 {name=MN1 W=0.5 L=0.15 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1600 -30 0 1 {name=l17 lab=cphn}
C {devices/lab_pin.sym} 1560 0 0 0 {name=l18 lab=cph}
C {devices/lab_pin.sym} 1600 30 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 1600 0 0 1 {name=l20 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1900 0 0 0 {name=MPS W=32 L=1 nf=16 mult=1 ad=4.64 as=5.22 pd=36.64 ps=41.22 nrd=0.009062 nrs=0.009062 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {16 x MPD: 40 ua, 1.44 v in 100 ns on 2.7 pf} 1970 -50 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1920 -30 0 1 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 1880 0 0 0 {name=l22 lab=vbp}
C {devices/lab_pin.sym} 1920 30 0 1 {name=l23 lab=srcp}
C {devices/lab_pin.sym} 1920 0 0 1 {name=l24 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 300 220 0 0 {name=MPW W=4 L=0.15 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {4 um: small drop at 40 ua} 370 170 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 190 0 1 {name=l25 lab=srcp}
C {devices/lab_pin.sym} 280 220 0 0 {name=l26 lab=cphn}
C {devices/lab_pin.sym} 320 250 0 1 {name=l27 lab=rail}
C {devices/lab_pin.sym} 320 220 0 1 {name=l28 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 620 220 0 0 {name=MNW W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {2 um: small drop at 40 ua} 690 170 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 640 190 0 1 {name=l29 lab=rail}
C {devices/lab_pin.sym} 600 220 0 0 {name=l30 lab=cphn}
C {devices/lab_pin.sym} 640 250 0 1 {name=l31 lab=srcn}
C {devices/lab_pin.sym} 640 220 0 1 {name=l32 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 940 220 0 0 {name=MNS W=32 L=1 nf=16 mult=1 ad=4.64 as=5.22 pd=36.64 ps=41.22 nrd=0.009062 nrs=0.009062 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {16 x MNB finger: 40 ua} 1010 170 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 960 190 0 1 {name=l33 lab=srcn}
C {devices/lab_pin.sym} 920 220 0 0 {name=l34 lab=ib}
C {devices/lab_pin.sym} 960 250 0 1 {name=l35 lab=vss}
C {devices/lab_pin.sym} 960 220 0 1 {name=l36 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 220 0 0 {name=CR model=cap_mim_m3_1 W=36 L=36 MF=1 spiceprefix=X}
T {2.6 pf: dominates the array so the edge barely moves with code} 1330 170 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1260 190 0 1 {name=l37 lab=rail}
C {devices/lab_pin.sym} 1260 250 0 1 {name=l38 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1580 220 0 0 {name=MPb4n W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {bit input inverter} 1650 170 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1600 190 0 1 {name=l39 lab=vdd}
C {devices/lab_pin.sym} 1560 220 0 0 {name=l40 lab=b4}
C {devices/lab_pin.sym} 1600 250 0 1 {name=l41 lab=b4n}
C {devices/lab_pin.sym} 1600 220 0 1 {name=l42 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1900 220 0 0 {name=MNb4n W=0.5 L=0.15 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 190 0 1 {name=l43 lab=b4n}
C {devices/lab_pin.sym} 1880 220 0 0 {name=l44 lab=b4}
C {devices/lab_pin.sym} 1920 250 0 1 {name=l45 lab=vss}
C {devices/lab_pin.sym} 1920 220 0 1 {name=l46 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 440 0 0 {name=MPb4p W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 410 0 1 {name=l47 lab=vdd}
C {devices/lab_pin.sym} 280 440 0 0 {name=l48 lab=b4n}
C {devices/lab_pin.sym} 320 470 0 1 {name=l49 lab=b4p}
C {devices/lab_pin.sym} 320 440 0 1 {name=l50 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 620 440 0 0 {name=MNb4p W=0.5 L=0.15 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 410 0 1 {name=l51 lab=b4p}
C {devices/lab_pin.sym} 600 440 0 0 {name=l52 lab=b4n}
C {devices/lab_pin.sym} 640 470 0 1 {name=l53 lab=vss}
C {devices/lab_pin.sym} 640 440 0 1 {name=l54 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 940 440 0 0 {name=MNTb4 W=0.5 L=0.15 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {pass gate: 10 kohm against a 100 ns edge} 1010 390 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 960 410 0 1 {name=l55 lab=rail}
C {devices/lab_pin.sym} 920 440 0 0 {name=l56 lab=b4p}
C {devices/lab_pin.sym} 960 470 0 1 {name=l57 lab=plate_b4}
C {devices/lab_pin.sym} 960 440 0 1 {name=l58 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1260 440 0 0 {name=MPTb4 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 410 0 1 {name=l59 lab=rail}
C {devices/lab_pin.sym} 1240 440 0 0 {name=l60 lab=b4n}
C {devices/lab_pin.sym} 1280 470 0 1 {name=l61 lab=plate_b4}
C {devices/lab_pin.sym} 1280 440 0 1 {name=l62 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1580 440 0 0 {name=MNGb4 W=0.5 L=0.15 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {holds an unused plate at vss} 1650 390 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1600 410 0 1 {name=l63 lab=plate_b4}
C {devices/lab_pin.sym} 1560 440 0 0 {name=l64 lab=b4n}
C {devices/lab_pin.sym} 1600 470 0 1 {name=l65 lab=vss}
C {devices/lab_pin.sym} 1600 440 0 1 {name=l66 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1900 440 0 0 {name=MPb3n W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 410 0 1 {name=l67 lab=vdd}
C {devices/lab_pin.sym} 1880 440 0 0 {name=l68 lab=b3}
C {devices/lab_pin.sym} 1920 470 0 1 {name=l69 lab=b3n}
C {devices/lab_pin.sym} 1920 440 0 1 {name=l70 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 660 0 0 {name=MNb3n W=0.5 L=0.15 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 630 0 1 {name=l71 lab=b3n}
C {devices/lab_pin.sym} 280 660 0 0 {name=l72 lab=b3}
C {devices/lab_pin.sym} 320 690 0 1 {name=l73 lab=vss}
C {devices/lab_pin.sym} 320 660 0 1 {name=l74 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 620 660 0 0 {name=MPb3p W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 630 0 1 {name=l75 lab=vdd}
C {devices/lab_pin.sym} 600 660 0 0 {name=l76 lab=b3n}
C {devices/lab_pin.sym} 640 690 0 1 {name=l77 lab=b3p}
C {devices/lab_pin.sym} 640 660 0 1 {name=l78 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 940 660 0 0 {name=MNb3p W=0.5 L=0.15 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 960 630 0 1 {name=l79 lab=b3p}
C {devices/lab_pin.sym} 920 660 0 0 {name=l80 lab=b3n}
C {devices/lab_pin.sym} 960 690 0 1 {name=l81 lab=vss}
C {devices/lab_pin.sym} 960 660 0 1 {name=l82 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1260 660 0 0 {name=MNTb3 W=0.5 L=0.15 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 630 0 1 {name=l83 lab=rail}
C {devices/lab_pin.sym} 1240 660 0 0 {name=l84 lab=b3p}
C {devices/lab_pin.sym} 1280 690 0 1 {name=l85 lab=plate_b3}
C {devices/lab_pin.sym} 1280 660 0 1 {name=l86 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1580 660 0 0 {name=MPTb3 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1600 630 0 1 {name=l87 lab=rail}
C {devices/lab_pin.sym} 1560 660 0 0 {name=l88 lab=b3n}
C {devices/lab_pin.sym} 1600 690 0 1 {name=l89 lab=plate_b3}
C {devices/lab_pin.sym} 1600 660 0 1 {name=l90 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1900 660 0 0 {name=MNGb3 W=0.5 L=0.15 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 630 0 1 {name=l91 lab=plate_b3}
C {devices/lab_pin.sym} 1880 660 0 0 {name=l92 lab=b3n}
C {devices/lab_pin.sym} 1920 690 0 1 {name=l93 lab=vss}
C {devices/lab_pin.sym} 1920 660 0 1 {name=l94 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 880 0 0 {name=MPb2n W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 850 0 1 {name=l95 lab=vdd}
C {devices/lab_pin.sym} 280 880 0 0 {name=l96 lab=b2}
C {devices/lab_pin.sym} 320 910 0 1 {name=l97 lab=b2n}
C {devices/lab_pin.sym} 320 880 0 1 {name=l98 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 620 880 0 0 {name=MNb2n W=0.5 L=0.15 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 850 0 1 {name=l99 lab=b2n}
C {devices/lab_pin.sym} 600 880 0 0 {name=l100 lab=b2}
C {devices/lab_pin.sym} 640 910 0 1 {name=l101 lab=vss}
C {devices/lab_pin.sym} 640 880 0 1 {name=l102 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 940 880 0 0 {name=MPb2p W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 960 850 0 1 {name=l103 lab=vdd}
C {devices/lab_pin.sym} 920 880 0 0 {name=l104 lab=b2n}
C {devices/lab_pin.sym} 960 910 0 1 {name=l105 lab=b2p}
C {devices/lab_pin.sym} 960 880 0 1 {name=l106 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1260 880 0 0 {name=MNb2p W=0.5 L=0.15 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 850 0 1 {name=l107 lab=b2p}
C {devices/lab_pin.sym} 1240 880 0 0 {name=l108 lab=b2n}
C {devices/lab_pin.sym} 1280 910 0 1 {name=l109 lab=vss}
C {devices/lab_pin.sym} 1280 880 0 1 {name=l110 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1580 880 0 0 {name=MNTb2 W=0.5 L=0.15 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1600 850 0 1 {name=l111 lab=rail}
C {devices/lab_pin.sym} 1560 880 0 0 {name=l112 lab=b2p}
C {devices/lab_pin.sym} 1600 910 0 1 {name=l113 lab=plate_b2}
C {devices/lab_pin.sym} 1600 880 0 1 {name=l114 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1900 880 0 0 {name=MPTb2 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 850 0 1 {name=l115 lab=rail}
C {devices/lab_pin.sym} 1880 880 0 0 {name=l116 lab=b2n}
C {devices/lab_pin.sym} 1920 910 0 1 {name=l117 lab=plate_b2}
C {devices/lab_pin.sym} 1920 880 0 1 {name=l118 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 1100 0 0 {name=MNGb2 W=0.5 L=0.15 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1070 0 1 {name=l119 lab=plate_b2}
C {devices/lab_pin.sym} 280 1100 0 0 {name=l120 lab=b2n}
C {devices/lab_pin.sym} 320 1130 0 1 {name=l121 lab=vss}
C {devices/lab_pin.sym} 320 1100 0 1 {name=l122 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 620 1100 0 0 {name=MPb1n W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 1070 0 1 {name=l123 lab=vdd}
C {devices/lab_pin.sym} 600 1100 0 0 {name=l124 lab=b1}
C {devices/lab_pin.sym} 640 1130 0 1 {name=l125 lab=b1n}
C {devices/lab_pin.sym} 640 1100 0 1 {name=l126 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 940 1100 0 0 {name=MNb1n W=0.5 L=0.15 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 960 1070 0 1 {name=l127 lab=b1n}
C {devices/lab_pin.sym} 920 1100 0 0 {name=l128 lab=b1}
C {devices/lab_pin.sym} 960 1130 0 1 {name=l129 lab=vss}
C {devices/lab_pin.sym} 960 1100 0 1 {name=l130 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1260 1100 0 0 {name=MPb1p W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 1070 0 1 {name=l131 lab=vdd}
C {devices/lab_pin.sym} 1240 1100 0 0 {name=l132 lab=b1n}
C {devices/lab_pin.sym} 1280 1130 0 1 {name=l133 lab=b1p}
C {devices/lab_pin.sym} 1280 1100 0 1 {name=l134 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1580 1100 0 0 {name=MNb1p W=0.5 L=0.15 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1600 1070 0 1 {name=l135 lab=b1p}
C {devices/lab_pin.sym} 1560 1100 0 0 {name=l136 lab=b1n}
C {devices/lab_pin.sym} 1600 1130 0 1 {name=l137 lab=vss}
C {devices/lab_pin.sym} 1600 1100 0 1 {name=l138 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1900 1100 0 0 {name=MNTb1 W=0.5 L=0.15 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 1070 0 1 {name=l139 lab=rail}
C {devices/lab_pin.sym} 1880 1100 0 0 {name=l140 lab=b1p}
C {devices/lab_pin.sym} 1920 1130 0 1 {name=l141 lab=plate_b1}
C {devices/lab_pin.sym} 1920 1100 0 1 {name=l142 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 1320 0 0 {name=MPTb1 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1290 0 1 {name=l143 lab=rail}
C {devices/lab_pin.sym} 280 1320 0 0 {name=l144 lab=b1n}
C {devices/lab_pin.sym} 320 1350 0 1 {name=l145 lab=plate_b1}
C {devices/lab_pin.sym} 320 1320 0 1 {name=l146 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 620 1320 0 0 {name=MNGb1 W=0.5 L=0.15 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 1290 0 1 {name=l147 lab=plate_b1}
C {devices/lab_pin.sym} 600 1320 0 0 {name=l148 lab=b1n}
C {devices/lab_pin.sym} 640 1350 0 1 {name=l149 lab=vss}
C {devices/lab_pin.sym} 640 1320 0 1 {name=l150 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 940 1320 0 0 {name=MPb0n W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 960 1290 0 1 {name=l151 lab=vdd}
C {devices/lab_pin.sym} 920 1320 0 0 {name=l152 lab=b0}
C {devices/lab_pin.sym} 960 1350 0 1 {name=l153 lab=b0n}
C {devices/lab_pin.sym} 960 1320 0 1 {name=l154 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1260 1320 0 0 {name=MNb0n W=0.5 L=0.15 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 1290 0 1 {name=l155 lab=b0n}
C {devices/lab_pin.sym} 1240 1320 0 0 {name=l156 lab=b0}
C {devices/lab_pin.sym} 1280 1350 0 1 {name=l157 lab=vss}
C {devices/lab_pin.sym} 1280 1320 0 1 {name=l158 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1580 1320 0 0 {name=MPb0p W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1600 1290 0 1 {name=l159 lab=vdd}
C {devices/lab_pin.sym} 1560 1320 0 0 {name=l160 lab=b0n}
C {devices/lab_pin.sym} 1600 1350 0 1 {name=l161 lab=b0p}
C {devices/lab_pin.sym} 1600 1320 0 1 {name=l162 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1900 1320 0 0 {name=MNb0p W=0.5 L=0.15 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 1290 0 1 {name=l163 lab=b0p}
C {devices/lab_pin.sym} 1880 1320 0 0 {name=l164 lab=b0n}
C {devices/lab_pin.sym} 1920 1350 0 1 {name=l165 lab=vss}
C {devices/lab_pin.sym} 1920 1320 0 1 {name=l166 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 1540 0 0 {name=MNTb0 W=0.5 L=0.15 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1510 0 1 {name=l167 lab=rail}
C {devices/lab_pin.sym} 280 1540 0 0 {name=l168 lab=b0p}
C {devices/lab_pin.sym} 320 1570 0 1 {name=l169 lab=plate_b0}
C {devices/lab_pin.sym} 320 1540 0 1 {name=l170 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 620 1540 0 0 {name=MPTb0 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 1510 0 1 {name=l171 lab=rail}
C {devices/lab_pin.sym} 600 1540 0 0 {name=l172 lab=b0n}
C {devices/lab_pin.sym} 640 1570 0 1 {name=l173 lab=plate_b0}
C {devices/lab_pin.sym} 640 1540 0 1 {name=l174 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 940 1540 0 0 {name=MNGb0 W=0.5 L=0.15 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 960 1510 0 1 {name=l175 lab=plate_b0}
C {devices/lab_pin.sym} 920 1540 0 0 {name=l176 lab=b0n}
C {devices/lab_pin.sym} 960 1570 0 1 {name=l177 lab=vss}
C {devices/lab_pin.sym} 960 1540 0 1 {name=l178 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1260 1540 0 0 {name=MPbhn W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 1510 0 1 {name=l179 lab=vdd}
C {devices/lab_pin.sym} 1240 1540 0 0 {name=l180 lab=bh}
C {devices/lab_pin.sym} 1280 1570 0 1 {name=l181 lab=bhn}
C {devices/lab_pin.sym} 1280 1540 0 1 {name=l182 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1580 1540 0 0 {name=MNbhn W=0.5 L=0.15 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1600 1510 0 1 {name=l183 lab=bhn}
C {devices/lab_pin.sym} 1560 1540 0 0 {name=l184 lab=bh}
C {devices/lab_pin.sym} 1600 1570 0 1 {name=l185 lab=vss}
C {devices/lab_pin.sym} 1600 1540 0 1 {name=l186 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1900 1540 0 0 {name=MPbhp W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 1510 0 1 {name=l187 lab=vdd}
C {devices/lab_pin.sym} 1880 1540 0 0 {name=l188 lab=bhn}
C {devices/lab_pin.sym} 1920 1570 0 1 {name=l189 lab=bhp}
C {devices/lab_pin.sym} 1920 1540 0 1 {name=l190 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 1760 0 0 {name=MNbhp W=0.5 L=0.15 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1730 0 1 {name=l191 lab=bhp}
C {devices/lab_pin.sym} 280 1760 0 0 {name=l192 lab=bhn}
C {devices/lab_pin.sym} 320 1790 0 1 {name=l193 lab=vss}
C {devices/lab_pin.sym} 320 1760 0 1 {name=l194 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 620 1760 0 0 {name=MNTbh W=0.5 L=0.15 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 1730 0 1 {name=l195 lab=rail}
C {devices/lab_pin.sym} 600 1760 0 0 {name=l196 lab=bhp}
C {devices/lab_pin.sym} 640 1790 0 1 {name=l197 lab=plate_bh}
C {devices/lab_pin.sym} 640 1760 0 1 {name=l198 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 940 1760 0 0 {name=MPTbh W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 960 1730 0 1 {name=l199 lab=rail}
C {devices/lab_pin.sym} 920 1760 0 0 {name=l200 lab=bhn}
C {devices/lab_pin.sym} 960 1790 0 1 {name=l201 lab=plate_bh}
C {devices/lab_pin.sym} 960 1760 0 1 {name=l202 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1260 1760 0 0 {name=MNGbh W=0.5 L=0.15 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 1730 0 1 {name=l203 lab=plate_bh}
C {devices/lab_pin.sym} 1240 1760 0 0 {name=l204 lab=bhn}
C {devices/lab_pin.sym} 1280 1790 0 1 {name=l205 lab=vss}
C {devices/lab_pin.sym} 1280 1760 0 1 {name=l206 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1580 1760 0 0 {name=C4_0 model=cap_mim_m3_1 W=1.80 L=1.80 MF=1 spiceprefix=X}
T {7.6 ff unit: 105 ff of span with low mim at 1.62 v and the far-end lead} 1650 1710 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1580 1730 0 1 {name=l207 lab=pin}
C {devices/lab_pin.sym} 1580 1790 0 1 {name=l208 lab=plate_b4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 1760 0 0 {name=C4_1 model=cap_mim_m3_1 W=1.80 L=1.80 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1900 1730 0 1 {name=l209 lab=pin}
C {devices/lab_pin.sym} 1900 1790 0 1 {name=l210 lab=plate_b4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 1980 0 0 {name=C4_2 model=cap_mim_m3_1 W=1.80 L=1.80 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 1950 0 1 {name=l211 lab=pin}
C {devices/lab_pin.sym} 300 2010 0 1 {name=l212 lab=plate_b4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 620 1980 0 0 {name=C4_3 model=cap_mim_m3_1 W=1.80 L=1.80 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 620 1950 0 1 {name=l213 lab=pin}
C {devices/lab_pin.sym} 620 2010 0 1 {name=l214 lab=plate_b4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 940 1980 0 0 {name=C4_4 model=cap_mim_m3_1 W=1.80 L=1.80 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 940 1950 0 1 {name=l215 lab=pin}
C {devices/lab_pin.sym} 940 2010 0 1 {name=l216 lab=plate_b4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 1980 0 0 {name=C4_5 model=cap_mim_m3_1 W=1.80 L=1.80 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1260 1950 0 1 {name=l217 lab=pin}
C {devices/lab_pin.sym} 1260 2010 0 1 {name=l218 lab=plate_b4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1580 1980 0 0 {name=C4_6 model=cap_mim_m3_1 W=1.80 L=1.80 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1580 1950 0 1 {name=l219 lab=pin}
C {devices/lab_pin.sym} 1580 2010 0 1 {name=l220 lab=plate_b4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 1980 0 0 {name=C4_7 model=cap_mim_m3_1 W=1.80 L=1.80 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1900 1950 0 1 {name=l221 lab=pin}
C {devices/lab_pin.sym} 1900 2010 0 1 {name=l222 lab=plate_b4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 2200 0 0 {name=C4_8 model=cap_mim_m3_1 W=1.80 L=1.80 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 2170 0 1 {name=l223 lab=pin}
C {devices/lab_pin.sym} 300 2230 0 1 {name=l224 lab=plate_b4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 620 2200 0 0 {name=C4_9 model=cap_mim_m3_1 W=1.80 L=1.80 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 620 2170 0 1 {name=l225 lab=pin}
C {devices/lab_pin.sym} 620 2230 0 1 {name=l226 lab=plate_b4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 940 2200 0 0 {name=C4_10 model=cap_mim_m3_1 W=1.80 L=1.80 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 940 2170 0 1 {name=l227 lab=pin}
C {devices/lab_pin.sym} 940 2230 0 1 {name=l228 lab=plate_b4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 2200 0 0 {name=C4_11 model=cap_mim_m3_1 W=1.80 L=1.80 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1260 2170 0 1 {name=l229 lab=pin}
C {devices/lab_pin.sym} 1260 2230 0 1 {name=l230 lab=plate_b4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1580 2200 0 0 {name=C4_12 model=cap_mim_m3_1 W=1.80 L=1.80 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1580 2170 0 1 {name=l231 lab=pin}
C {devices/lab_pin.sym} 1580 2230 0 1 {name=l232 lab=plate_b4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 2200 0 0 {name=C4_13 model=cap_mim_m3_1 W=1.80 L=1.80 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1900 2170 0 1 {name=l233 lab=pin}
C {devices/lab_pin.sym} 1900 2230 0 1 {name=l234 lab=plate_b4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 2420 0 0 {name=C4_14 model=cap_mim_m3_1 W=1.80 L=1.80 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 2390 0 1 {name=l235 lab=pin}
C {devices/lab_pin.sym} 300 2450 0 1 {name=l236 lab=plate_b4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 620 2420 0 0 {name=C4_15 model=cap_mim_m3_1 W=1.80 L=1.80 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 620 2390 0 1 {name=l237 lab=pin}
C {devices/lab_pin.sym} 620 2450 0 1 {name=l238 lab=plate_b4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 940 2420 0 0 {name=C3_0 model=cap_mim_m3_1 W=1.80 L=1.80 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 940 2390 0 1 {name=l239 lab=pin}
C {devices/lab_pin.sym} 940 2450 0 1 {name=l240 lab=plate_b3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 2420 0 0 {name=C3_1 model=cap_mim_m3_1 W=1.80 L=1.80 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1260 2390 0 1 {name=l241 lab=pin}
C {devices/lab_pin.sym} 1260 2450 0 1 {name=l242 lab=plate_b3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1580 2420 0 0 {name=C3_2 model=cap_mim_m3_1 W=1.80 L=1.80 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1580 2390 0 1 {name=l243 lab=pin}
C {devices/lab_pin.sym} 1580 2450 0 1 {name=l244 lab=plate_b3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 2420 0 0 {name=C3_3 model=cap_mim_m3_1 W=1.80 L=1.80 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1900 2390 0 1 {name=l245 lab=pin}
C {devices/lab_pin.sym} 1900 2450 0 1 {name=l246 lab=plate_b3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 2640 0 0 {name=C3_4 model=cap_mim_m3_1 W=1.80 L=1.80 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 2610 0 1 {name=l247 lab=pin}
C {devices/lab_pin.sym} 300 2670 0 1 {name=l248 lab=plate_b3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 620 2640 0 0 {name=C3_5 model=cap_mim_m3_1 W=1.80 L=1.80 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 620 2610 0 1 {name=l249 lab=pin}
C {devices/lab_pin.sym} 620 2670 0 1 {name=l250 lab=plate_b3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 940 2640 0 0 {name=C3_6 model=cap_mim_m3_1 W=1.80 L=1.80 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 940 2610 0 1 {name=l251 lab=pin}
C {devices/lab_pin.sym} 940 2670 0 1 {name=l252 lab=plate_b3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 2640 0 0 {name=C3_7 model=cap_mim_m3_1 W=1.80 L=1.80 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1260 2610 0 1 {name=l253 lab=pin}
C {devices/lab_pin.sym} 1260 2670 0 1 {name=l254 lab=plate_b3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1580 2640 0 0 {name=C2_0 model=cap_mim_m3_1 W=1.80 L=1.80 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1580 2610 0 1 {name=l255 lab=pin}
C {devices/lab_pin.sym} 1580 2670 0 1 {name=l256 lab=plate_b2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 2640 0 0 {name=C2_1 model=cap_mim_m3_1 W=1.80 L=1.80 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1900 2610 0 1 {name=l257 lab=pin}
C {devices/lab_pin.sym} 1900 2670 0 1 {name=l258 lab=plate_b2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 2860 0 0 {name=C2_2 model=cap_mim_m3_1 W=1.80 L=1.80 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 2830 0 1 {name=l259 lab=pin}
C {devices/lab_pin.sym} 300 2890 0 1 {name=l260 lab=plate_b2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 620 2860 0 0 {name=C2_3 model=cap_mim_m3_1 W=1.80 L=1.80 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 620 2830 0 1 {name=l261 lab=pin}
C {devices/lab_pin.sym} 620 2890 0 1 {name=l262 lab=plate_b2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 940 2860 0 0 {name=C1_0 model=cap_mim_m3_1 W=1.80 L=1.80 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 940 2830 0 1 {name=l263 lab=pin}
C {devices/lab_pin.sym} 940 2890 0 1 {name=l264 lab=plate_b1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 2860 0 0 {name=C1_1 model=cap_mim_m3_1 W=1.80 L=1.80 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1260 2830 0 1 {name=l265 lab=pin}
C {devices/lab_pin.sym} 1260 2890 0 1 {name=l266 lab=plate_b1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1580 2860 0 0 {name=C0_0 model=cap_mim_m3_1 W=1.80 L=1.80 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1580 2830 0 1 {name=l267 lab=pin}
C {devices/lab_pin.sym} 1580 2890 0 1 {name=l268 lab=plate_b0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 2860 0 0 {name=CH model=cap_mim_m3_1 W=1.23 L=1.23 MF=1 spiceprefix=X}
T {3.8 ff half unit} 1970 2810 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1900 2830 0 1 {name=l269 lab=pin}
C {devices/lab_pin.sym} 1900 2890 0 1 {name=l270 lab=plate_bh}
C {devices/capa.sym} 300 3080 0 0 {name=cw1 m=1 value=20f}
C {devices/lab_pin.sym} 300 3050 0 1 {name=l271 lab=rail}
C {devices/lab_pin.sym} 300 3110 0 1 {name=l272 lab=vss}
C {devices/capa.sym} 620 3080 0 0 {name=cw2 m=1 value=5f}
C {devices/lab_pin.sym} 620 3050 0 1 {name=l273 lab=plate_b4}
C {devices/lab_pin.sym} 620 3110 0 1 {name=l274 lab=vss}
C {devices/capa.sym} 940 3080 0 0 {name=cw3 m=1 value=3f}
C {devices/lab_pin.sym} 940 3050 0 1 {name=l275 lab=plate_b3}
C {devices/lab_pin.sym} 940 3110 0 1 {name=l276 lab=vss}
C {devices/capa.sym} 1260 3080 0 0 {name=cw4 m=1 value=10f}
C {devices/lab_pin.sym} 1260 3050 0 1 {name=l277 lab=pin}
C {devices/lab_pin.sym} 1260 3110 0 1 {name=l278 lab=vss}
