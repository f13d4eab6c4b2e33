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
C {devices/iopin.sym} 0 80 0 0 {name=p5 lab=out_p}
C {devices/iopin.sym} 0 100 0 0 {name=p6 lab=out_n}
C {devices/iopin.sym} 0 120 0 0 {name=p7 lab=vcm}
C {devices/iopin.sym} 0 140 0 0 {name=p8 lab=vmid}
C {devices/iopin.sym} 0 160 0 0 {name=p9 lab=ib}
C {devices/iopin.sym} 0 180 0 0 {name=p10 lab=chop}
C {devices/iopin.sym} 0 200 0 0 {name=p11 lab=rst}
C {devices/iopin.sym} 0 220 0 0 {name=p12 lab=os}
C {devices/iopin.sym} 0 240 0 0 {name=p13 lab=cal}
C {devices/iopin.sym} 0 260 0 0 {name=p14 lab=hold}
T {control inverters} 300 -60 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=Mnchop1 W=0.5 L=0.15 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l1 lab=chop_b}
C {devices/lab_pin.sym} 280 0 0 0 {name=l2 lab=chop}
C {devices/lab_pin.sym} 320 30 0 0 {name=l3 lab=vss}
C {devices/lab_pin.sym} 320 0 0 0 {name=l4 lab=vss}
T {minimum: drives switch gates only} 360 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 820 0 0 0 {name=Mpchop1 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 840 -30 0 0 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 800 0 0 0 {name=l6 lab=chop}
C {devices/lab_pin.sym} 840 30 0 0 {name=l7 lab=chop_b}
C {devices/lab_pin.sym} 840 0 0 0 {name=l8 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1340 0 0 0 {name=Mnchop2 W=0.5 L=0.15 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1360 -30 0 0 {name=l9 lab=chop_t}
C {devices/lab_pin.sym} 1320 0 0 0 {name=l10 lab=chop_b}
C {devices/lab_pin.sym} 1360 30 0 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} 1360 0 0 0 {name=l12 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1860 0 0 0 {name=Mpchop2 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1880 -30 0 0 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 1840 0 0 0 {name=l14 lab=chop_b}
C {devices/lab_pin.sym} 1880 30 0 0 {name=l15 lab=chop_t}
C {devices/lab_pin.sym} 1880 0 0 0 {name=l16 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2380 0 0 0 {name=Mnrst1 W=0.5 L=0.15 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2400 -30 0 0 {name=l17 lab=rst_b}
C {devices/lab_pin.sym} 2360 0 0 0 {name=l18 lab=rst}
C {devices/lab_pin.sym} 2400 30 0 0 {name=l19 lab=vss}
C {devices/lab_pin.sym} 2400 0 0 0 {name=l20 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2900 0 0 0 {name=Mprst1 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2920 -30 0 0 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 2880 0 0 0 {name=l22 lab=rst}
C {devices/lab_pin.sym} 2920 30 0 0 {name=l23 lab=rst_b}
C {devices/lab_pin.sym} 2920 0 0 0 {name=l24 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 200 0 0 {name=Mnrst2 W=0.5 L=0.15 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 170 0 0 {name=l25 lab=rst_t}
C {devices/lab_pin.sym} 280 200 0 0 {name=l26 lab=rst_b}
C {devices/lab_pin.sym} 320 230 0 0 {name=l27 lab=vss}
C {devices/lab_pin.sym} 320 200 0 0 {name=l28 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 820 200 0 0 {name=Mprst2 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 840 170 0 0 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 800 200 0 0 {name=l30 lab=rst_b}
C {devices/lab_pin.sym} 840 230 0 0 {name=l31 lab=rst_t}
C {devices/lab_pin.sym} 840 200 0 0 {name=l32 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1340 200 0 0 {name=Mnos1 W=0.5 L=0.15 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1360 170 0 0 {name=l33 lab=os_b}
C {devices/lab_pin.sym} 1320 200 0 0 {name=l34 lab=os}
C {devices/lab_pin.sym} 1360 230 0 0 {name=l35 lab=vss}
C {devices/lab_pin.sym} 1360 200 0 0 {name=l36 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1860 200 0 0 {name=Mpos1 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1880 170 0 0 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 1840 200 0 0 {name=l38 lab=os}
C {devices/lab_pin.sym} 1880 230 0 0 {name=l39 lab=os_b}
C {devices/lab_pin.sym} 1880 200 0 0 {name=l40 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2380 200 0 0 {name=Mnos2 W=0.5 L=0.15 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2400 170 0 0 {name=l41 lab=os_t}
C {devices/lab_pin.sym} 2360 200 0 0 {name=l42 lab=os_b}
C {devices/lab_pin.sym} 2400 230 0 0 {name=l43 lab=vss}
C {devices/lab_pin.sym} 2400 200 0 0 {name=l44 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2900 200 0 0 {name=Mpos2 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2920 170 0 0 {name=l45 lab=vdd}
C {devices/lab_pin.sym} 2880 200 0 0 {name=l46 lab=os_b}
C {devices/lab_pin.sym} 2920 230 0 0 {name=l47 lab=os_t}
C {devices/lab_pin.sym} 2920 200 0 0 {name=l48 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 400 0 0 {name=Mncal1 W=0.5 L=0.15 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 370 0 0 {name=l49 lab=cal_b}
C {devices/lab_pin.sym} 280 400 0 0 {name=l50 lab=cal}
C {devices/lab_pin.sym} 320 430 0 0 {name=l51 lab=vss}
C {devices/lab_pin.sym} 320 400 0 0 {name=l52 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 820 400 0 0 {name=Mpcal1 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 840 370 0 0 {name=l53 lab=vdd}
C {devices/lab_pin.sym} 800 400 0 0 {name=l54 lab=cal}
C {devices/lab_pin.sym} 840 430 0 0 {name=l55 lab=cal_b}
C {devices/lab_pin.sym} 840 400 0 0 {name=l56 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1340 400 0 0 {name=Mncal2 W=0.5 L=0.15 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1360 370 0 0 {name=l57 lab=cal_t}
C {devices/lab_pin.sym} 1320 400 0 0 {name=l58 lab=cal_b}
C {devices/lab_pin.sym} 1360 430 0 0 {name=l59 lab=vss}
C {devices/lab_pin.sym} 1360 400 0 0 {name=l60 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1860 400 0 0 {name=Mpcal2 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1880 370 0 0 {name=l61 lab=vdd}
C {devices/lab_pin.sym} 1840 400 0 0 {name=l62 lab=cal_b}
C {devices/lab_pin.sym} 1880 430 0 0 {name=l63 lab=cal_t}
C {devices/lab_pin.sym} 1880 400 0 0 {name=l64 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2380 400 0 0 {name=Mnhold1 W=0.5 L=0.15 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2400 370 0 0 {name=l65 lab=hold_b}
C {devices/lab_pin.sym} 2360 400 0 0 {name=l66 lab=hold}
C {devices/lab_pin.sym} 2400 430 0 0 {name=l67 lab=vss}
C {devices/lab_pin.sym} 2400 400 0 0 {name=l68 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2900 400 0 0 {name=Mphold1 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2920 370 0 0 {name=l69 lab=vdd}
C {devices/lab_pin.sym} 2880 400 0 0 {name=l70 lab=hold}
C {devices/lab_pin.sym} 2920 430 0 0 {name=l71 lab=hold_b}
C {devices/lab_pin.sym} 2920 400 0 0 {name=l72 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 600 0 0 {name=Mnhold2 W=0.5 L=0.15 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 570 0 0 {name=l73 lab=hold_t}
C {devices/lab_pin.sym} 280 600 0 0 {name=l74 lab=hold_b}
C {devices/lab_pin.sym} 320 630 0 0 {name=l75 lab=vss}
C {devices/lab_pin.sym} 320 600 0 0 {name=l76 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 820 600 0 0 {name=Mphold2 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 840 570 0 0 {name=l77 lab=vdd}
C {devices/lab_pin.sym} 800 600 0 0 {name=l78 lab=hold_b}
C {devices/lab_pin.sym} 840 630 0 0 {name=l79 lab=hold_t}
C {devices/lab_pin.sym} 840 600 0 0 {name=l80 lab=vdd}
T {demodulation chopper, between the two virtual grounds} 300 740 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 800 0 0 {name=Mnch1 W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 770 0 0 {name=l81 lab=sa}
C {devices/lab_pin.sym} 280 800 0 0 {name=l82 lab=chop_b}
C {devices/lab_pin.sym} 320 830 0 0 {name=l83 lab=xa}
C {devices/lab_pin.sym} 320 800 0 0 {name=l84 lab=vss}
T {2 um: small beside Rint/8} 360 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 820 800 0 0 {name=Mpch1 W=2 L=0.35 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 840 770 0 0 {name=l85 lab=xa}
C {devices/lab_pin.sym} 800 800 0 0 {name=l86 lab=chop_t}
C {devices/lab_pin.sym} 840 830 0 0 {name=l87 lab=sa}
C {devices/lab_pin.sym} 840 800 0 0 {name=l88 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1340 800 0 0 {name=Mnch2 W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1360 770 0 0 {name=l89 lab=sb}
C {devices/lab_pin.sym} 1320 800 0 0 {name=l90 lab=chop_b}
C {devices/lab_pin.sym} 1360 830 0 0 {name=l91 lab=xb}
C {devices/lab_pin.sym} 1360 800 0 0 {name=l92 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1860 800 0 0 {name=Mpch2 W=2 L=0.35 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1880 770 0 0 {name=l93 lab=xb}
C {devices/lab_pin.sym} 1840 800 0 0 {name=l94 lab=chop_t}
C {devices/lab_pin.sym} 1880 830 0 0 {name=l95 lab=sb}
C {devices/lab_pin.sym} 1880 800 0 0 {name=l96 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2380 800 0 0 {name=Mnch3 W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2400 770 0 0 {name=l97 lab=xa}
C {devices/lab_pin.sym} 2360 800 0 0 {name=l98 lab=chop_t}
C {devices/lab_pin.sym} 2400 830 0 0 {name=l99 lab=sb}
C {devices/lab_pin.sym} 2400 800 0 0 {name=l100 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2900 800 0 0 {name=Mpch3 W=2 L=0.35 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2920 770 0 0 {name=l101 lab=sb}
C {devices/lab_pin.sym} 2880 800 0 0 {name=l102 lab=chop_b}
C {devices/lab_pin.sym} 2920 830 0 0 {name=l103 lab=xa}
C {devices/lab_pin.sym} 2920 800 0 0 {name=l104 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 1000 0 0 {name=Mnch4 W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 970 0 0 {name=l105 lab=xb}
C {devices/lab_pin.sym} 280 1000 0 0 {name=l106 lab=chop_t}
C {devices/lab_pin.sym} 320 1030 0 0 {name=l107 lab=sa}
C {devices/lab_pin.sym} 320 1000 0 0 {name=l108 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 820 1000 0 0 {name=Mpch4 W=2 L=0.35 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 840 970 0 0 {name=l109 lab=sa}
C {devices/lab_pin.sym} 800 1000 0 0 {name=l110 lab=chop_b}
C {devices/lab_pin.sym} 840 1030 0 0 {name=l111 lab=xb}
C {devices/lab_pin.sym} 840 1000 0 0 {name=l112 lab=vdd}
T {input path open unless integrating} 300 1140 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1200 0 0 {name=Mnd1 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1170 0 0 {name=l113 lab=run_b}
C {devices/lab_pin.sym} 280 1200 0 0 {name=l114 lab=rst_b}
C {devices/lab_pin.sym} 320 1230 0 0 {name=l115 lab=nd1}
C {devices/lab_pin.sym} 320 1200 0 0 {name=l116 lab=vss}
T {nand of the inverted lines: run_b low only while integrating} 360 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 1200 0 0 {name=Mnd2 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 840 1170 0 0 {name=l117 lab=nd1}
C {devices/lab_pin.sym} 800 1200 0 0 {name=l118 lab=os_b}
C {devices/lab_pin.sym} 840 1230 0 0 {name=l119 lab=nd2}
C {devices/lab_pin.sym} 840 1200 0 0 {name=l120 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1340 1200 0 0 {name=Mnd3 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1360 1170 0 0 {name=l121 lab=nd2}
C {devices/lab_pin.sym} 1320 1200 0 0 {name=l122 lab=hold_b}
C {devices/lab_pin.sym} 1360 1230 0 0 {name=l123 lab=vss}
C {devices/lab_pin.sym} 1360 1200 0 0 {name=l124 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1860 1200 0 0 {name=Mpd1 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1880 1170 0 0 {name=l125 lab=vdd}
C {devices/lab_pin.sym} 1840 1200 0 0 {name=l126 lab=rst_b}
C {devices/lab_pin.sym} 1880 1230 0 0 {name=l127 lab=run_b}
C {devices/lab_pin.sym} 1880 1200 0 0 {name=l128 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2380 1200 0 0 {name=Mpd2 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2400 1170 0 0 {name=l129 lab=vdd}
C {devices/lab_pin.sym} 2360 1200 0 0 {name=l130 lab=os_b}
C {devices/lab_pin.sym} 2400 1230 0 0 {name=l131 lab=run_b}
C {devices/lab_pin.sym} 2400 1200 0 0 {name=l132 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2900 1200 0 0 {name=Mpd3 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2920 1170 0 0 {name=l133 lab=vdd}
C {devices/lab_pin.sym} 2880 1200 0 0 {name=l134 lab=hold_b}
C {devices/lab_pin.sym} 2920 1230 0 0 {name=l135 lab=run_b}
C {devices/lab_pin.sym} 2920 1200 0 0 {name=l136 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 1400 0 0 {name=Mnrun W=0.5 L=0.15 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1370 0 0 {name=l137 lab=run_t}
C {devices/lab_pin.sym} 280 1400 0 0 {name=l138 lab=run_b}
C {devices/lab_pin.sym} 320 1430 0 0 {name=l139 lab=vss}
C {devices/lab_pin.sym} 320 1400 0 0 {name=l140 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 820 1400 0 0 {name=Mprun W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 840 1370 0 0 {name=l141 lab=vdd}
C {devices/lab_pin.sym} 800 1400 0 0 {name=l142 lab=run_b}
C {devices/lab_pin.sym} 840 1430 0 0 {name=l143 lab=run_t}
C {devices/lab_pin.sym} 840 1400 0 0 {name=l144 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1340 1400 0 0 {name=Mnina W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1360 1370 0 0 {name=l145 lab=in_a}
C {devices/lab_pin.sym} 1320 1400 0 0 {name=l146 lab=run_t}
C {devices/lab_pin.sym} 1360 1430 0 0 {name=l147 lab=ya}
C {devices/lab_pin.sym} 1360 1400 0 0 {name=l148 lab=vss}
T {open in reset and offset sampling too, so no signal is stored on Coff} 1400 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1860 1400 0 0 {name=Mpina W=2 L=0.35 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1880 1370 0 0 {name=l149 lab=ya}
C {devices/lab_pin.sym} 1840 1400 0 0 {name=l150 lab=run_b}
C {devices/lab_pin.sym} 1880 1430 0 0 {name=l151 lab=in_a}
C {devices/lab_pin.sym} 1880 1400 0 0 {name=l152 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2380 1400 0 0 {name=Mninb W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2400 1370 0 0 {name=l153 lab=in_b}
C {devices/lab_pin.sym} 2360 1400 0 0 {name=l154 lab=run_t}
C {devices/lab_pin.sym} 2400 1430 0 0 {name=l155 lab=yb}
C {devices/lab_pin.sym} 2400 1400 0 0 {name=l156 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2900 1400 0 0 {name=Mpinb W=2 L=0.35 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2920 1370 0 0 {name=l157 lab=yb}
C {devices/lab_pin.sym} 2880 1400 0 0 {name=l158 lab=run_b}
C {devices/lab_pin.sym} 2920 1430 0 0 {name=l159 lab=in_b}
C {devices/lab_pin.sym} 2920 1400 0 0 {name=l160 lab=vdd}
T {input resistor a, eight 51.25 k units} 300 1540 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 300 1600 0 0 {name=Ria1 W=0.35 L=50.54 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 1570 0 0 {name=l161 lab=ya}
C {devices/lab_pin.sym} 300 1630 0 0 {name=l162 lab=ra1}
C {devices/lab_pin.sym} 280 1600 0 0 {name=l163 lab=vss}
T {51.25 k unit, so cal leaves exactly one} 360 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 820 1600 0 0 {name=Ria2 W=0.35 L=50.54 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 820 1570 0 0 {name=l164 lab=ra1}
C {devices/lab_pin.sym} 820 1630 0 0 {name=l165 lab=ra2}
C {devices/lab_pin.sym} 800 1600 0 0 {name=l166 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1340 1600 0 0 {name=Ria3 W=0.35 L=50.54 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1340 1570 0 0 {name=l167 lab=ra2}
C {devices/lab_pin.sym} 1340 1630 0 0 {name=l168 lab=ra3}
C {devices/lab_pin.sym} 1320 1600 0 0 {name=l169 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1860 1600 0 0 {name=Ria4 W=0.35 L=50.54 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1860 1570 0 0 {name=l170 lab=ra3}
C {devices/lab_pin.sym} 1860 1630 0 0 {name=l171 lab=ra4}
C {devices/lab_pin.sym} 1840 1600 0 0 {name=l172 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2380 1600 0 0 {name=Ria5 W=0.35 L=50.54 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2380 1570 0 0 {name=l173 lab=ra4}
C {devices/lab_pin.sym} 2380 1630 0 0 {name=l174 lab=ra5}
C {devices/lab_pin.sym} 2360 1600 0 0 {name=l175 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2900 1600 0 0 {name=Ria6 W=0.35 L=50.54 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2900 1570 0 0 {name=l176 lab=ra5}
C {devices/lab_pin.sym} 2900 1630 0 0 {name=l177 lab=ra6}
C {devices/lab_pin.sym} 2880 1600 0 0 {name=l178 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 300 1800 0 0 {name=Ria7 W=0.35 L=50.54 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 1770 0 0 {name=l179 lab=ra6}
C {devices/lab_pin.sym} 300 1830 0 0 {name=l180 lab=ra7}
C {devices/lab_pin.sym} 280 1800 0 0 {name=l181 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 820 1800 0 0 {name=Ria8 W=0.35 L=50.54 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 820 1770 0 0 {name=l182 lab=ra7}
C {devices/lab_pin.sym} 820 1830 0 0 {name=l183 lab=xa}
C {devices/lab_pin.sym} 800 1800 0 0 {name=l184 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1340 1800 0 0 {name=Mncala W=4 L=0.15 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1360 1770 0 0 {name=l185 lab=ya}
C {devices/lab_pin.sym} 1320 1800 0 0 {name=l186 lab=cal_t}
C {devices/lab_pin.sym} 1360 1830 0 0 {name=l187 lab=ra7}
C {devices/lab_pin.sym} 1360 1800 0 0 {name=l188 lab=vss}
T {4 um: small beside Rint/8} 1400 1780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1860 1800 0 0 {name=Mpcala W=4 L=0.35 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1880 1770 0 0 {name=l189 lab=ra7}
C {devices/lab_pin.sym} 1840 1800 0 0 {name=l190 lab=cal_b}
C {devices/lab_pin.sym} 1880 1830 0 0 {name=l191 lab=ya}
C {devices/lab_pin.sym} 1880 1800 0 0 {name=l192 lab=vdd}
T {input resistor b, eight 51.25 k units} 300 1940 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 300 2000 0 0 {name=Rib1 W=0.35 L=50.54 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 1970 0 0 {name=l193 lab=yb}
C {devices/lab_pin.sym} 300 2030 0 0 {name=l194 lab=rb1}
C {devices/lab_pin.sym} 280 2000 0 0 {name=l195 lab=vss}
T {51.25 k unit, so cal leaves exactly one} 360 1980 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 820 2000 0 0 {name=Rib2 W=0.35 L=50.54 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 820 1970 0 0 {name=l196 lab=rb1}
C {devices/lab_pin.sym} 820 2030 0 0 {name=l197 lab=rb2}
C {devices/lab_pin.sym} 800 2000 0 0 {name=l198 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1340 2000 0 0 {name=Rib3 W=0.35 L=50.54 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1340 1970 0 0 {name=l199 lab=rb2}
C {devices/lab_pin.sym} 1340 2030 0 0 {name=l200 lab=rb3}
C {devices/lab_pin.sym} 1320 2000 0 0 {name=l201 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1860 2000 0 0 {name=Rib4 W=0.35 L=50.54 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1860 1970 0 0 {name=l202 lab=rb3}
C {devices/lab_pin.sym} 1860 2030 0 0 {name=l203 lab=rb4}
C {devices/lab_pin.sym} 1840 2000 0 0 {name=l204 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2380 2000 0 0 {name=Rib5 W=0.35 L=50.54 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2380 1970 0 0 {name=l205 lab=rb4}
C {devices/lab_pin.sym} 2380 2030 0 0 {name=l206 lab=rb5}
C {devices/lab_pin.sym} 2360 2000 0 0 {name=l207 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2900 2000 0 0 {name=Rib6 W=0.35 L=50.54 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2900 1970 0 0 {name=l208 lab=rb5}
C {devices/lab_pin.sym} 2900 2030 0 0 {name=l209 lab=rb6}
C {devices/lab_pin.sym} 2880 2000 0 0 {name=l210 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 300 2200 0 0 {name=Rib7 W=0.35 L=50.54 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 2170 0 0 {name=l211 lab=rb6}
C {devices/lab_pin.sym} 300 2230 0 0 {name=l212 lab=rb7}
C {devices/lab_pin.sym} 280 2200 0 0 {name=l213 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 820 2200 0 0 {name=Rib8 W=0.35 L=50.54 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 820 2170 0 0 {name=l214 lab=rb7}
C {devices/lab_pin.sym} 820 2230 0 0 {name=l215 lab=xb}
C {devices/lab_pin.sym} 800 2200 0 0 {name=l216 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1340 2200 0 0 {name=Mncalb W=4 L=0.15 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1360 2170 0 0 {name=l217 lab=yb}
C {devices/lab_pin.sym} 1320 2200 0 0 {name=l218 lab=cal_t}
C {devices/lab_pin.sym} 1360 2230 0 0 {name=l219 lab=rb7}
C {devices/lab_pin.sym} 1360 2200 0 0 {name=l220 lab=vss}
T {4 um: small beside Rint/8} 1400 2180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1860 2200 0 0 {name=Mpcalb W=4 L=0.35 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1880 2170 0 0 {name=l221 lab=rb7}
C {devices/lab_pin.sym} 1840 2200 0 0 {name=l222 lab=cal_b}
C {devices/lab_pin.sym} 1880 2230 0 0 {name=l223 lab=yb}
C {devices/lab_pin.sym} 1880 2200 0 0 {name=l224 lab=vdd}
T {integrating and offset capacitors} 300 2340 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 2400 0 0 {name=Cia model=cap_mim_m3_1 W=31.5 L=31.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 2370 0 0 {name=l225 lab=sa}
C {devices/lab_pin.sym} 300 2430 0 0 {name=l226 lab=ca}
T {2 pF, bottom plate on the driven side} 360 2380 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 820 2400 0 0 {name=Cib model=cap_mim_m3_1 W=31.5 L=31.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 820 2370 0 0 {name=l227 lab=sb}
C {devices/lab_pin.sym} 820 2430 0 0 {name=l228 lab=cb}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1340 2400 0 0 {name=Coa model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1340 2370 0 0 {name=l229 lab=ga}
C {devices/lab_pin.sym} 1340 2430 0 0 {name=l230 lab=sa}
T {5 pF, bottom plate on the summing node} 1400 2380 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1860 2400 0 0 {name=Cob model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1860 2370 0 0 {name=l231 lab=gb}
C {devices/lab_pin.sym} 1860 2430 0 0 {name=l232 lab=sb}
T {reset: Cint parked between vcm and vmid} 300 2540 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 2600 0 0 {name=Mnrsa W=4 L=0.35 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 2570 0 0 {name=l233 lab=ca}
C {devices/lab_pin.sym} 280 2600 0 0 {name=l234 lab=rst_b}
C {devices/lab_pin.sym} 320 2630 0 0 {name=l235 lab=out_n}
C {devices/lab_pin.sym} 320 2600 0 0 {name=l236 lab=vss}
T {lvt: mid-rail at 1.62 V} 360 2580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 820 2600 0 0 {name=Mprsa W=8 L=0.35 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 840 2570 0 0 {name=l237 lab=out_n}
C {devices/lab_pin.sym} 800 2600 0 0 {name=l238 lab=rst_t}
C {devices/lab_pin.sym} 840 2630 0 0 {name=l239 lab=ca}
C {devices/lab_pin.sym} 840 2600 0 0 {name=l240 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1340 2600 0 0 {name=Mnrsb W=4 L=0.35 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1360 2570 0 0 {name=l241 lab=cb}
C {devices/lab_pin.sym} 1320 2600 0 0 {name=l242 lab=rst_b}
C {devices/lab_pin.sym} 1360 2630 0 0 {name=l243 lab=out_p}
C {devices/lab_pin.sym} 1360 2600 0 0 {name=l244 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1860 2600 0 0 {name=Mprsb W=8 L=0.35 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1880 2570 0 0 {name=l245 lab=out_p}
C {devices/lab_pin.sym} 1840 2600 0 0 {name=l246 lab=rst_t}
C {devices/lab_pin.sym} 1880 2630 0 0 {name=l247 lab=cb}
C {devices/lab_pin.sym} 1880 2600 0 0 {name=l248 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2380 2600 0 0 {name=Mnrva W=1 L=0.35 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2400 2570 0 0 {name=l249 lab=ca}
C {devices/lab_pin.sym} 2360 2600 0 0 {name=l250 lab=rst_t}
C {devices/lab_pin.sym} 2400 2630 0 0 {name=l251 lab=vmid}
C {devices/lab_pin.sym} 2400 2600 0 0 {name=l252 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2900 2600 0 0 {name=Mprva W=1 L=0.35 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2920 2570 0 0 {name=l253 lab=vmid}
C {devices/lab_pin.sym} 2880 2600 0 0 {name=l254 lab=rst_b}
C {devices/lab_pin.sym} 2920 2630 0 0 {name=l255 lab=ca}
C {devices/lab_pin.sym} 2920 2600 0 0 {name=l256 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 2800 0 0 {name=Mnrvb W=1 L=0.35 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 2770 0 0 {name=l257 lab=cb}
C {devices/lab_pin.sym} 280 2800 0 0 {name=l258 lab=rst_t}
C {devices/lab_pin.sym} 320 2830 0 0 {name=l259 lab=vmid}
C {devices/lab_pin.sym} 320 2800 0 0 {name=l260 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 820 2800 0 0 {name=Mprvb W=1 L=0.35 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 840 2770 0 0 {name=l261 lab=vmid}
C {devices/lab_pin.sym} 800 2800 0 0 {name=l262 lab=rst_b}
C {devices/lab_pin.sym} 840 2830 0 0 {name=l263 lab=cb}
C {devices/lab_pin.sym} 840 2800 0 0 {name=l264 lab=vdd}
T {offset sampling} 300 2940 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 3000 0 0 {name=Mnosa W=2 L=0.35 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 2970 0 0 {name=l265 lab=ga}
C {devices/lab_pin.sym} 280 3000 0 0 {name=l266 lab=os_t}
C {devices/lab_pin.sym} 320 3030 0 0 {name=l267 lab=out_n}
C {devices/lab_pin.sym} 320 3000 0 0 {name=l268 lab=vss}
T {unity-gain loop through the amplifier} 360 2980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 820 3000 0 0 {name=Mposa W=4 L=0.35 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 840 2970 0 0 {name=l269 lab=out_n}
C {devices/lab_pin.sym} 800 3000 0 0 {name=l270 lab=os_b}
C {devices/lab_pin.sym} 840 3030 0 0 {name=l271 lab=ga}
C {devices/lab_pin.sym} 840 3000 0 0 {name=l272 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1340 3000 0 0 {name=Mnosb W=2 L=0.35 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1360 2970 0 0 {name=l273 lab=gb}
C {devices/lab_pin.sym} 1320 3000 0 0 {name=l274 lab=os_t}
C {devices/lab_pin.sym} 1360 3030 0 0 {name=l275 lab=out_p}
C {devices/lab_pin.sym} 1360 3000 0 0 {name=l276 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1860 3000 0 0 {name=Mposb W=4 L=0.35 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1880 2970 0 0 {name=l277 lab=out_p}
C {devices/lab_pin.sym} 1840 3000 0 0 {name=l278 lab=os_b}
C {devices/lab_pin.sym} 1880 3030 0 0 {name=l279 lab=gb}
C {devices/lab_pin.sym} 1880 3000 0 0 {name=l280 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2380 3000 0 0 {name=Msa W=0.42 L=1 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2400 2970 0 0 {name=l281 lab=sa}
C {devices/lab_pin.sym} 2360 3000 0 0 {name=l282 lab=os_t}
C {devices/lab_pin.sym} 2400 3030 0 0 {name=l283 lab=vcm}
C {devices/lab_pin.sym} 2400 3000 0 0 {name=l284 lab=vss}
T {weak on purpose: about 20 k keeps Coff out of the sampling loop} 2440 2980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2900 3000 0 0 {name=Msb W=0.42 L=1 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2920 2970 0 0 {name=l285 lab=sb}
C {devices/lab_pin.sym} 2880 3000 0 0 {name=l286 lab=os_t}
C {devices/lab_pin.sym} 2920 3030 0 0 {name=l287 lab=vcm}
C {devices/lab_pin.sym} 2920 3000 0 0 {name=l288 lab=vss}
T {bias} 300 3140 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 3200 0 0 {name=Mb0 W=4 L=1 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 3170 0 0 {name=l289 lab=ib}
C {devices/lab_pin.sym} 280 3200 0 0 {name=l290 lab=ib}
C {devices/lab_pin.sym} 320 3230 0 0 {name=l291 lab=vss}
C {devices/lab_pin.sym} 320 3200 0 0 {name=l292 lab=vss}
T {5 uA diode from rx_bias} 360 3180 0 0 0.2 0.2 {}
T {amplifier, first stage} 300 3340 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 3400 0 0 {name=Mt W=8 L=1 nf=2 mult=1 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 3370 0 0 {name=l293 lab=tail}
C {devices/lab_pin.sym} 280 3400 0 0 {name=l294 lab=ib}
C {devices/lab_pin.sym} 320 3430 0 0 {name=l295 lab=vss}
C {devices/lab_pin.sym} 320 3400 0 0 {name=l296 lab=vss}
T {10 uA, wide for headroom at 1.62 V} 360 3380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 820 3400 0 0 {name=M1a W=40 L=1 nf=2 mult=1 ad=5.8 as=11.6 pd=40.58 ps=81.16 nrd=0.0072 nrs=0.0072 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 840 3370 0 0 {name=l297 lab=da}
C {devices/lab_pin.sym} 800 3400 0 0 {name=l298 lab=gate_a}
C {devices/lab_pin.sym} 840 3430 0 0 {name=l299 lab=tail}
C {devices/lab_pin.sym} 840 3400 0 0 {name=l300 lab=vss}
T {lvt, weak inversion: input at vmid} 880 3380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1340 3400 0 0 {name=M1b W=40 L=1 nf=2 mult=1 ad=5.8 as=11.6 pd=40.58 ps=81.16 nrd=0.0072 nrs=0.0072 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1360 3370 0 0 {name=l301 lab=db}
C {devices/lab_pin.sym} 1320 3400 0 0 {name=l302 lab=gate_b}
C {devices/lab_pin.sym} 1360 3430 0 0 {name=l303 lab=tail}
C {devices/lab_pin.sym} 1360 3400 0 0 {name=l304 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1860 3400 0 0 {name=M2a W=1 L=4 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1880 3370 0 0 {name=l305 lab=da}
C {devices/lab_pin.sym} 1840 3400 0 0 {name=l306 lab=ib}
C {devices/lab_pin.sym} 1880 3430 0 0 {name=l307 lab=vss}
C {devices/lab_pin.sym} 1880 3400 0 0 {name=l308 lab=vss}
T {0.3 uA: pulls da low if the pair starves, which breaks the all-low latch in offset sampling} 1920 3380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2380 3400 0 0 {name=M2b W=1 L=4 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2400 3370 0 0 {name=l309 lab=db}
C {devices/lab_pin.sym} 2360 3400 0 0 {name=l310 lab=ib}
C {devices/lab_pin.sym} 2400 3430 0 0 {name=l311 lab=vss}
C {devices/lab_pin.sym} 2400 3400 0 0 {name=l312 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2900 3400 0 0 {name=M3a W=4 L=2 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2920 3370 0 0 {name=l313 lab=vdd}
C {devices/lab_pin.sym} 2880 3400 0 0 {name=l314 lab=cmfb_gate}
C {devices/lab_pin.sym} 2920 3430 0 0 {name=l315 lab=da}
C {devices/lab_pin.sym} 2920 3400 0 0 {name=l316 lab=vdd}
T {5 uA load, set by the cmfb} 2960 3380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 3600 0 0 {name=M3b W=4 L=2 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 3570 0 0 {name=l317 lab=vdd}
C {devices/lab_pin.sym} 280 3600 0 0 {name=l318 lab=cmfb_gate}
C {devices/lab_pin.sym} 320 3630 0 0 {name=l319 lab=db}
C {devices/lab_pin.sym} 320 3600 0 0 {name=l320 lab=vdd}
T {loop probes} 820 3540 0 0 0.3 0.3 {}
C {devices/vsource.sym} 820 3600 0 0 {name=Vloopa value="dc 0 ac 0" savecurrent=false}
C {devices/lab_pin.sym} 820 3570 0 0 {name=l500 lab=gate_a}
C {devices/lab_pin.sym} 820 3630 0 0 {name=l501 lab=ga}
C {devices/isource.sym} 1340 3600 0 0 {name=Iloopa value="dc 0 ac 0"}
C {devices/lab_pin.sym} 1340 3570 0 0 {name=l502 lab=vss}
C {devices/lab_pin.sym} 1340 3630 0 0 {name=l503 lab=gate_a}
C {devices/vsource.sym} 1860 3600 0 0 {name=Vloopb value="dc 0 ac 0" savecurrent=false}
C {devices/lab_pin.sym} 1860 3570 0 0 {name=l504 lab=gate_b}
C {devices/lab_pin.sym} 1860 3630 0 0 {name=l505 lab=gb}
C {devices/isource.sym} 2380 3600 0 0 {name=Iloopb value="dc 0 ac 0"}
C {devices/lab_pin.sym} 2380 3570 0 0 {name=l506 lab=vss}
C {devices/lab_pin.sym} 2380 3630 0 0 {name=l507 lab=gate_b}
C {devices/vsource.sym} 2900 3600 0 0 {name=Vloopc value="dc 0 ac 0" savecurrent=false}
C {devices/lab_pin.sym} 2900 3570 0 0 {name=l508 lab=cmfb_gate}
C {devices/lab_pin.sym} 2900 3630 0 0 {name=l509 lab=cmfb}
C {devices/isource.sym} 3420 3600 0 0 {name=Iloopc value="dc 0 ac 0"}
C {devices/lab_pin.sym} 3420 3570 0 0 {name=l510 lab=vss}
C {devices/lab_pin.sym} 3420 3630 0 0 {name=l511 lab=cmfb_gate}
T {0 V and 0 A outside the loop benches} 880 3580 0 0 0.2 0.2 {}
T {amplifier, output stage} 300 3740 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 3800 0 0 {name=M4a W=32 L=1 nf=2 mult=1 ad=4.64 as=9.28 pd=32.58 ps=65.16 nrd=0.0091 nrs=0.0091 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 3770 0 0 {name=l321 lab=vdd}
C {devices/lab_pin.sym} 280 3800 0 0 {name=l322 lab=da}
C {devices/lab_pin.sym} 320 3830 0 0 {name=l323 lab=out_p}
C {devices/lab_pin.sym} 320 3800 0 0 {name=l324 lab=vdd}
T {40 uA output stage} 360 3780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 820 3800 0 0 {name=M4b W=32 L=1 nf=2 mult=1 ad=4.64 as=9.28 pd=32.58 ps=65.16 nrd=0.0091 nrs=0.0091 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 840 3770 0 0 {name=l325 lab=vdd}
C {devices/lab_pin.sym} 800 3800 0 0 {name=l326 lab=db}
C {devices/lab_pin.sym} 840 3830 0 0 {name=l327 lab=out_n}
C {devices/lab_pin.sym} 840 3800 0 0 {name=l328 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1340 3800 0 0 {name=M5a W=32 L=1 nf=4 mult=1 ad=4.64 as=6.96 pd=33.16 ps=49.74 nrd=0.0091 nrs=0.0091 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1360 3770 0 0 {name=l329 lab=out_p}
C {devices/lab_pin.sym} 1320 3800 0 0 {name=l330 lab=ib}
C {devices/lab_pin.sym} 1360 3830 0 0 {name=l331 lab=vss}
C {devices/lab_pin.sym} 1360 3800 0 0 {name=l332 lab=vss}
T {40 uA sink} 1400 3780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1860 3800 0 0 {name=M5b W=32 L=1 nf=4 mult=1 ad=4.64 as=6.96 pd=33.16 ps=49.74 nrd=0.0091 nrs=0.0091 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1880 3770 0 0 {name=l333 lab=out_n}
C {devices/lab_pin.sym} 1840 3800 0 0 {name=l334 lab=ib}
C {devices/lab_pin.sym} 1880 3830 0 0 {name=l335 lab=vss}
C {devices/lab_pin.sym} 1880 3800 0 0 {name=l336 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2380 3800 0 0 {name=Cca model=cap_mim_m3_1 W=15.5 L=15.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2380 3770 0 0 {name=l337 lab=out_p}
C {devices/lab_pin.sym} 2380 3830 0 0 {name=l338 lab=za}
T {0.5 pF: crossover near 22 MHz in offset sampling and 47 MHz integrating at tt} 2440 3780 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2900 3800 0 0 {name=Rza W=0.35 L=10 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2900 3770 0 0 {name=l339 lab=za}
C {devices/lab_pin.sym} 2900 3830 0 0 {name=l340 lab=da}
C {devices/lab_pin.sym} 2880 3800 0 0 {name=l341 lab=vss}
T {10 k: zero near the output pole under the offset-sampling load, 66 deg there at fast_hot} 2960 3780 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 4000 0 0 {name=Ccb model=cap_mim_m3_1 W=15.5 L=15.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 3970 0 0 {name=l342 lab=out_n}
C {devices/lab_pin.sym} 300 4030 0 0 {name=l343 lab=zb}
C {sky130_fd_pr/res_high_po.sym} 820 4000 0 0 {name=Rzb W=0.35 L=10 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 820 3970 0 0 {name=l344 lab=zb}
C {devices/lab_pin.sym} 820 4030 0 0 {name=l345 lab=db}
C {devices/lab_pin.sym} 800 4000 0 0 {name=l346 lab=vss}
T {common-mode feedback} 300 4140 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 300 4200 0 0 {name=Rsa W=0.35 L=500 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 4170 0 0 {name=l347 lab=out_p}
C {devices/lab_pin.sym} 300 4230 0 0 {name=l348 lab=cms}
C {devices/lab_pin.sym} 280 4200 0 0 {name=l349 lab=vss}
T {500 k sense} 360 4180 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 820 4200 0 0 {name=Rsb W=0.35 L=500 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 820 4170 0 0 {name=l350 lab=out_n}
C {devices/lab_pin.sym} 820 4230 0 0 {name=l351 lab=cms}
C {devices/lab_pin.sym} 800 4200 0 0 {name=l352 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1340 4200 0 0 {name=Csa model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1340 4170 0 0 {name=l353 lab=out_p}
C {devices/lab_pin.sym} 1340 4230 0 0 {name=l354 lab=cms}
T {50 fF} 1400 4180 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1860 4200 0 0 {name=Csb model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1860 4170 0 0 {name=l355 lab=out_n}
C {devices/lab_pin.sym} 1860 4230 0 0 {name=l356 lab=cms}
C {sky130_fd_pr/nfet_01v8.sym} 2380 4200 0 0 {name=M6 W=8 L=1 nf=2 mult=1 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2400 4170 0 0 {name=l357 lab=ctail}
C {devices/lab_pin.sym} 2360 4200 0 0 {name=l358 lab=ib}
C {devices/lab_pin.sym} 2400 4230 0 0 {name=l359 lab=vss}
C {devices/lab_pin.sym} 2400 4200 0 0 {name=l360 lab=vss}
T {10 uA} 2440 4180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2900 4200 0 0 {name=M7a W=10 L=0.5 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2920 4170 0 0 {name=l361 lab=cmfb}
C {devices/lab_pin.sym} 2880 4200 0 0 {name=l362 lab=cms}
C {devices/lab_pin.sym} 2920 4230 0 0 {name=l363 lab=ctail}
C {devices/lab_pin.sym} 2920 4200 0 0 {name=l364 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 4400 0 0 {name=M7b W=10 L=0.5 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 4370 0 0 {name=l365 lab=cx}
C {devices/lab_pin.sym} 280 4400 0 0 {name=l366 lab=vmid}
C {devices/lab_pin.sym} 320 4430 0 0 {name=l367 lab=ctail}
C {devices/lab_pin.sym} 320 4400 0 0 {name=l368 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 820 4400 0 0 {name=M8a W=4 L=2 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 840 4370 0 0 {name=l369 lab=vdd}
C {devices/lab_pin.sym} 800 4400 0 0 {name=l370 lab=cmfb}
C {devices/lab_pin.sym} 840 4430 0 0 {name=l371 lab=cmfb}
C {devices/lab_pin.sym} 840 4400 0 0 {name=l372 lab=vdd}
T {5 uA, same as a load} 880 4380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1340 4400 0 0 {name=M8b W=4 L=2 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1360 4370 0 0 {name=l373 lab=vdd}
C {devices/lab_pin.sym} 1320 4400 0 0 {name=l374 lab=cx}
C {devices/lab_pin.sym} 1360 4430 0 0 {name=l375 lab=cx}
C {devices/lab_pin.sym} 1360 4400 0 0 {name=l376 lab=vdd}
T {wire loads} 300 4540 0 0 0.3 0.3 {}
C {devices/capa.sym} 300 4600 0 0 {name=cw1 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 300 4570 0 0 {name=l377 lab=sa}
C {devices/lab_pin.sym} 300 4630 0 0 {name=l378 lab=vss}
C {devices/capa.sym} 820 4600 0 0 {name=cw2 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 820 4570 0 0 {name=l379 lab=sb}
C {devices/lab_pin.sym} 820 4630 0 0 {name=l380 lab=vss}
C {devices/capa.sym} 1340 4600 0 0 {name=cw3 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1340 4570 0 0 {name=l381 lab=ga}
C {devices/lab_pin.sym} 1340 4630 0 0 {name=l382 lab=vss}
C {devices/capa.sym} 1860 4600 0 0 {name=cw4 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1860 4570 0 0 {name=l383 lab=gb}
C {devices/lab_pin.sym} 1860 4630 0 0 {name=l384 lab=vss}
C {devices/capa.sym} 2380 4600 0 0 {name=cw5 m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2380 4570 0 0 {name=l385 lab=out_p}
C {devices/lab_pin.sym} 2380 4630 0 0 {name=l386 lab=vss}
C {devices/capa.sym} 2900 4600 0 0 {name=cw6 m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2900 4570 0 0 {name=l387 lab=out_n}
C {devices/lab_pin.sym} 2900 4630 0 0 {name=l388 lab=vss}
T {zero ahead of the chopper} 300 4740 0 0 0.3 0.3 {}
T {moves charge of the panel's 316 ns tail ahead of the next chopper edge. a larger Cla lowers the settling error further but samples the buffer's noise at every edge} 300 4700 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 4800 0 0 {name=Rla W=0.35 L=599 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 4770 0 0 {name=l389 lab=ya}
C {devices/lab_pin.sym} 300 4830 0 0 {name=l390 lab=la}
C {devices/lab_pin.sym} 280 4800 0 0 {name=l391 lab=vss}
T {600 k: pole at 60 ns with Cla} 360 4780 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 820 4800 0 0 {name=Rlb W=0.35 L=599 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 820 4770 0 0 {name=l392 lab=yb}
C {devices/lab_pin.sym} 820 4830 0 0 {name=l393 lab=lb}
C {devices/lab_pin.sym} 800 4800 0 0 {name=l394 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1340 4800 0 0 {name=Cla model=cap_mim_m3_1 W=6.9 L=6.9 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1340 4770 0 0 {name=l395 lab=la}
C {devices/lab_pin.sym} 1340 4830 0 0 {name=l396 lab=xa}
T {0.1 pF: zero at 100 ns with Rint, bottom plate on the virtual ground} 1400 4780 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1860 4800 0 0 {name=Clb model=cap_mim_m3_1 W=6.9 L=6.9 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1860 4770 0 0 {name=l397 lab=lb}
C {devices/lab_pin.sym} 1860 4830 0 0 {name=l398 lab=xb}
T {lead branch for calibration} 300 4940 0 0 0.3 0.3 {}
T {switched in with cal so that the input admittance stays eight times the normal one, lead included. without it the lead nearly vanishes beside Rint/8 and calibration weights the slow baseline charge against the fast cancellation pulse differently from a frame} 300 4900 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 5000 0 0 {name=Rlca W=0.35 L=84.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 4970 0 0 {name=l399 lab=ya}
C {devices/lab_pin.sym} 300 5030 0 0 {name=l400 lab=lca}
C {devices/lab_pin.sym} 280 5000 0 0 {name=l401 lab=vss}
T {84.9 k: with the switch, Rla/7} 360 4980 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 820 5000 0 0 {name=Rlcb W=0.35 L=84.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 820 4970 0 0 {name=l402 lab=yb}
C {devices/lab_pin.sym} 820 5030 0 0 {name=l403 lab=lcb}
C {devices/lab_pin.sym} 800 5000 0 0 {name=l404 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1340 5000 0 0 {name=Clca model=cap_mim_m3_1 W=18.5 L=18.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1340 4970 0 0 {name=l405 lab=lca}
C {devices/lab_pin.sym} 1340 5030 0 0 {name=l406 lab=mca}
T {0.7 pF: seven times Cla} 1400 4980 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1860 5000 0 0 {name=Clcb model=cap_mim_m3_1 W=18.5 L=18.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1860 4970 0 0 {name=l407 lab=lcb}
C {devices/lab_pin.sym} 1860 5030 0 0 {name=l408 lab=mcb}
C {sky130_fd_pr/nfet_01v8.sym} 2380 5000 0 0 {name=Mnlca W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2400 4970 0 0 {name=l409 lab=mca}
C {devices/lab_pin.sym} 2360 5000 0 0 {name=l410 lab=cal_t}
C {devices/lab_pin.sym} 2400 5030 0 0 {name=l411 lab=xa}
C {devices/lab_pin.sym} 2400 5000 0 0 {name=l412 lab=vss}
T {on the virtual-ground side, so the open branch leaves only a junction on xa} 2440 4980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2900 5000 0 0 {name=Mplca W=2 L=0.35 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2920 4970 0 0 {name=l413 lab=xa}
C {devices/lab_pin.sym} 2880 5000 0 0 {name=l414 lab=cal_b}
C {devices/lab_pin.sym} 2920 5030 0 0 {name=l415 lab=mca}
C {devices/lab_pin.sym} 2920 5000 0 0 {name=l416 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 5200 0 0 {name=Mnlcb W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 5170 0 0 {name=l417 lab=mcb}
C {devices/lab_pin.sym} 280 5200 0 0 {name=l418 lab=cal_t}
C {devices/lab_pin.sym} 320 5230 0 0 {name=l419 lab=xb}
C {devices/lab_pin.sym} 320 5200 0 0 {name=l420 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 820 5200 0 0 {name=Mplcb W=2 L=0.35 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 840 5170 0 0 {name=l421 lab=xb}
C {devices/lab_pin.sym} 800 5200 0 0 {name=l422 lab=cal_b}
C {devices/lab_pin.sym} 840 5230 0 0 {name=l423 lab=mcb}
C {devices/lab_pin.sym} 840 5200 0 0 {name=l424 lab=vdd}
