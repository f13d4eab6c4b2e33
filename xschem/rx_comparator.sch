v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 0 0 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 0 20 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} 0 40 0 0 {name=p3 lab=in_p}
C {devices/iopin.sym} 0 60 0 0 {name=p4 lab=in_n}
C {devices/iopin.sym} 0 80 0 0 {name=p5 lab=clk}
C {devices/iopin.sym} 0 100 0 0 {name=p6 lab=q}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=MP1 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {input inverter, one gate load} 370 -50 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 280 0 0 0 {name=l2 lab=clk}
C {devices/lab_pin.sym} 320 30 0 1 {name=l3 lab=clkb}
C {devices/lab_pin.sym} 320 0 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 620 0 0 0 {name=MN1 W=0.5 L=0.15 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 -30 0 1 {name=l5 lab=clkb}
C {devices/lab_pin.sym} 600 0 0 0 {name=l6 lab=clk}
C {devices/lab_pin.sym} 640 30 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 640 0 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 940 0 0 0 {name=MP2 W=4 L=0.15 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {4/2: drives the tail and four reset devices} 1010 -50 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 960 -30 0 1 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 920 0 0 0 {name=l10 lab=clkb}
C {devices/lab_pin.sym} 960 30 0 1 {name=l11 lab=clki}
C {devices/lab_pin.sym} 960 0 0 1 {name=l12 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1260 0 0 0 {name=MN2 W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 -30 0 1 {name=l13 lab=clki}
C {devices/lab_pin.sym} 1240 0 0 0 {name=l14 lab=clkb}
C {devices/lab_pin.sym} 1280 30 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 1280 0 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1580 0 0 0 {name=MT W=4 L=0.15 nf=2 mult=1 ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {4 um: small drop at the start of a decision} 1650 -50 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1600 -30 0 1 {name=l17 lab=tail}
C {devices/lab_pin.sym} 1560 0 0 0 {name=l18 lab=clki}
C {devices/lab_pin.sym} 1600 30 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 1600 0 0 1 {name=l20 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1900 0 0 0 {name=MI1 W=48 L=1 nf=8 mult=1 ad=6.96 as=8.7 pd=50.32 ps=62.9 nrd=0.006042 nrs=0.006042 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {48/1: pelgrom, 0.69 mv pair sigma} 1970 -50 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1920 -30 0 1 {name=l21 lab=an}
C {devices/lab_pin.sym} 1880 0 0 0 {name=l22 lab=in_p}
C {devices/lab_pin.sym} 1920 30 0 1 {name=l23 lab=tail}
C {devices/lab_pin.sym} 1920 0 0 1 {name=l24 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 220 0 0 {name=MI2 W=48 L=1 nf=8 mult=1 ad=6.96 as=8.7 pd=50.32 ps=62.9 nrd=0.006042 nrs=0.006042 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {matches MI1} 370 170 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 190 0 1 {name=l25 lab=ap}
C {devices/lab_pin.sym} 280 220 0 0 {name=l26 lab=in_n}
C {devices/lab_pin.sym} 320 250 0 1 {name=l27 lab=tail}
C {devices/lab_pin.sym} 320 220 0 1 {name=l28 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 620 220 0 0 {name=ML1 W=8 L=1 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {8/1: adds 0.19 mv sigma at the input} 690 170 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 640 190 0 1 {name=l29 lab=outn}
C {devices/lab_pin.sym} 600 220 0 0 {name=l30 lab=outp}
C {devices/lab_pin.sym} 640 250 0 1 {name=l31 lab=an}
C {devices/lab_pin.sym} 640 220 0 1 {name=l32 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 940 220 0 0 {name=ML2 W=8 L=1 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {matches ML1} 1010 170 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 960 190 0 1 {name=l33 lab=outp}
C {devices/lab_pin.sym} 920 220 0 0 {name=l34 lab=outn}
C {devices/lab_pin.sym} 960 250 0 1 {name=l35 lab=ap}
C {devices/lab_pin.sym} 960 220 0 1 {name=l36 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1260 220 0 0 {name=MLP1 W=2 L=0.5 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {2/0.5: area for matching} 1330 170 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1280 190 0 1 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 1240 220 0 0 {name=l38 lab=outp}
C {devices/lab_pin.sym} 1280 250 0 1 {name=l39 lab=outn}
C {devices/lab_pin.sym} 1280 220 0 1 {name=l40 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1580 220 0 0 {name=MLP2 W=2 L=0.5 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {matches MLP1} 1650 170 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1600 190 0 1 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 1560 220 0 0 {name=l42 lab=outn}
C {devices/lab_pin.sym} 1600 250 0 1 {name=l43 lab=outp}
C {devices/lab_pin.sym} 1600 220 0 1 {name=l44 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1900 220 0 0 {name=MR1 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {precharge while clk is low} 1970 170 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1920 190 0 1 {name=l45 lab=vdd}
C {devices/lab_pin.sym} 1880 220 0 0 {name=l46 lab=clki}
C {devices/lab_pin.sym} 1920 250 0 1 {name=l47 lab=outn}
C {devices/lab_pin.sym} 1920 220 0 1 {name=l48 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 300 440 0 0 {name=MR2 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 410 0 1 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 280 440 0 0 {name=l50 lab=clki}
C {devices/lab_pin.sym} 320 470 0 1 {name=l51 lab=outp}
C {devices/lab_pin.sym} 320 440 0 1 {name=l52 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 620 440 0 0 {name=MR3 W=1 L=0.3 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {0.3 um: their turn-off mismatch reaches the input} 690 390 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 640 410 0 1 {name=l53 lab=vdd}
C {devices/lab_pin.sym} 600 440 0 0 {name=l54 lab=clki}
C {devices/lab_pin.sym} 640 470 0 1 {name=l55 lab=an}
C {devices/lab_pin.sym} 640 440 0 1 {name=l56 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 940 440 0 0 {name=MR4 W=1 L=0.3 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 960 410 0 1 {name=l57 lab=vdd}
C {devices/lab_pin.sym} 920 440 0 0 {name=l58 lab=clki}
C {devices/lab_pin.sym} 960 470 0 1 {name=l59 lab=ap}
C {devices/lab_pin.sym} 960 440 0 1 {name=l60 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1260 440 0 0 {name=MP4 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {buffers keep the latch load equal on both sides} 1330 390 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1280 410 0 1 {name=l61 lab=vdd}
C {devices/lab_pin.sym} 1240 440 0 0 {name=l62 lab=outn}
C {devices/lab_pin.sym} 1280 470 0 1 {name=l63 lab=set}
C {devices/lab_pin.sym} 1280 440 0 1 {name=l64 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1580 440 0 0 {name=MN4 W=0.5 L=0.15 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1600 410 0 1 {name=l65 lab=set}
C {devices/lab_pin.sym} 1560 440 0 0 {name=l66 lab=outn}
C {devices/lab_pin.sym} 1600 470 0 1 {name=l67 lab=vss}
C {devices/lab_pin.sym} 1600 440 0 1 {name=l68 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1900 440 0 0 {name=MP5 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 410 0 1 {name=l69 lab=vdd}
C {devices/lab_pin.sym} 1880 440 0 0 {name=l70 lab=outp}
C {devices/lab_pin.sym} 1920 470 0 1 {name=l71 lab=reset}
C {devices/lab_pin.sym} 1920 440 0 1 {name=l72 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 660 0 0 {name=MN5 W=0.5 L=0.15 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 630 0 1 {name=l73 lab=reset}
C {devices/lab_pin.sym} 280 660 0 0 {name=l74 lab=outp}
C {devices/lab_pin.sym} 320 690 0 1 {name=l75 lab=vss}
C {devices/lab_pin.sym} 320 660 0 1 {name=l76 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 620 660 0 0 {name=MSP1 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {nor sr latch} 690 610 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 640 630 0 1 {name=l77 lab=vdd}
C {devices/lab_pin.sym} 600 660 0 0 {name=l78 lab=reset}
C {devices/lab_pin.sym} 640 690 0 1 {name=l79 lab=sq}
C {devices/lab_pin.sym} 640 660 0 1 {name=l80 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 940 660 0 0 {name=MSP2 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 960 630 0 1 {name=l81 lab=sq}
C {devices/lab_pin.sym} 920 660 0 0 {name=l82 lab=qb}
C {devices/lab_pin.sym} 960 690 0 1 {name=l83 lab=qi}
C {devices/lab_pin.sym} 960 660 0 1 {name=l84 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1260 660 0 0 {name=MSN1 W=0.5 L=0.15 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 630 0 1 {name=l85 lab=qi}
C {devices/lab_pin.sym} 1240 660 0 0 {name=l86 lab=reset}
C {devices/lab_pin.sym} 1280 690 0 1 {name=l87 lab=vss}
C {devices/lab_pin.sym} 1280 660 0 1 {name=l88 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1580 660 0 0 {name=MSN2 W=0.5 L=0.15 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1600 630 0 1 {name=l89 lab=qi}
C {devices/lab_pin.sym} 1560 660 0 0 {name=l90 lab=qb}
C {devices/lab_pin.sym} 1600 690 0 1 {name=l91 lab=vss}
C {devices/lab_pin.sym} 1600 660 0 1 {name=l92 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1900 660 0 0 {name=MSP3 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 630 0 1 {name=l93 lab=vdd}
C {devices/lab_pin.sym} 1880 660 0 0 {name=l94 lab=set}
C {devices/lab_pin.sym} 1920 690 0 1 {name=l95 lab=sqb}
C {devices/lab_pin.sym} 1920 660 0 1 {name=l96 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 300 880 0 0 {name=MSP4 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 850 0 1 {name=l97 lab=sqb}
C {devices/lab_pin.sym} 280 880 0 0 {name=l98 lab=qi}
C {devices/lab_pin.sym} 320 910 0 1 {name=l99 lab=qb}
C {devices/lab_pin.sym} 320 880 0 1 {name=l100 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 620 880 0 0 {name=MSN3 W=0.5 L=0.15 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 850 0 1 {name=l101 lab=qb}
C {devices/lab_pin.sym} 600 880 0 0 {name=l102 lab=set}
C {devices/lab_pin.sym} 640 910 0 1 {name=l103 lab=vss}
C {devices/lab_pin.sym} 640 880 0 1 {name=l104 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 940 880 0 0 {name=MSN4 W=0.5 L=0.15 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 960 850 0 1 {name=l105 lab=qb}
C {devices/lab_pin.sym} 920 880 0 0 {name=l106 lab=qi}
C {devices/lab_pin.sym} 960 910 0 1 {name=l107 lab=vss}
C {devices/lab_pin.sym} 960 880 0 1 {name=l108 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1260 880 0 0 {name=MP3 W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {output buffer} 1330 830 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1280 850 0 1 {name=l109 lab=vdd}
C {devices/lab_pin.sym} 1240 880 0 0 {name=l110 lab=qb}
C {devices/lab_pin.sym} 1280 910 0 1 {name=l111 lab=q}
C {devices/lab_pin.sym} 1280 880 0 1 {name=l112 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1580 880 0 0 {name=MN3 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1600 850 0 1 {name=l113 lab=q}
C {devices/lab_pin.sym} 1560 880 0 0 {name=l114 lab=qb}
C {devices/lab_pin.sym} 1600 910 0 1 {name=l115 lab=vss}
C {devices/lab_pin.sym} 1600 880 0 1 {name=l116 lab=vss}
C {devices/capa.sym} 1900 880 0 0 {name=cw1 m=1 value=3f}
C {devices/lab_pin.sym} 1900 850 0 1 {name=l117 lab=outp}
C {devices/lab_pin.sym} 1900 910 0 1 {name=l118 lab=vss}
C {devices/capa.sym} 300 1100 0 0 {name=cw2 m=1 value=3f}
C {devices/lab_pin.sym} 300 1070 0 1 {name=l119 lab=outn}
C {devices/lab_pin.sym} 300 1130 0 1 {name=l120 lab=vss}
C {devices/capa.sym} 620 1100 0 0 {name=cw3 m=1 value=5f}
C {devices/lab_pin.sym} 620 1070 0 1 {name=l121 lab=q}
C {devices/lab_pin.sym} 620 1130 0 1 {name=l122 lab=vss}
