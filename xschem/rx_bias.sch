v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 0 0 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 0 20 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} 0 40 0 0 {name=p3 lab=iref}
C {devices/iopin.sym} 0 60 0 0 {name=p4 lab=ib_ca}
C {devices/iopin.sym} 0 80 0 0 {name=p5 lab=ib_buf}
C {devices/iopin.sym} 0 100 0 0 {name=p6 lab=ib_int}
C {devices/iopin.sym} 0 120 0 0 {name=p7 lab=ib_cana}
C {devices/iopin.sym} 0 140 0 0 {name=p8 lab=ib_canb}
C {devices/iopin.sym} 0 160 0 0 {name=p9 lab=vcm}
C {devices/iopin.sym} 0 180 0 0 {name=p10 lab=vmid}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=MN0 W=4 L=2 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {4/2: vgs near 0.7 v at 5 ua} 370 -50 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l1 lab=iref}
C {devices/lab_pin.sym} 280 0 0 0 {name=l2 lab=iref}
C {devices/lab_pin.sym} 320 30 0 1 {name=l3 lab=vss}
C {devices/lab_pin.sym} 320 0 0 1 {name=l4 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 620 0 0 0 {name=MN1 W=4 L=2 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {matches MN0} 690 -50 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 640 -30 0 1 {name=l5 lab=vbp}
C {devices/lab_pin.sym} 600 0 0 0 {name=l6 lab=iref}
C {devices/lab_pin.sym} 640 30 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 640 0 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 940 0 0 0 {name=MN2 W=4 L=2 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {matches MN0} 1010 -50 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 960 -30 0 1 {name=l9 lab=vbpc}
C {devices/lab_pin.sym} 920 0 0 0 {name=l10 lab=iref}
C {devices/lab_pin.sym} 960 30 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 960 0 0 1 {name=l12 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1260 0 0 0 {name=MP0 W=8 L=2 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {8/2: long for matching and output resistance} 1330 -50 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1280 -30 0 1 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 1240 0 0 0 {name=l14 lab=vbp}
C {devices/lab_pin.sym} 1280 30 0 1 {name=l15 lab=pr0}
C {devices/lab_pin.sym} 1280 0 0 1 {name=l16 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1580 0 0 0 {name=MP0C W=8 L=1 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {matches the output cascodes} 1650 -50 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1600 -30 0 1 {name=l17 lab=pr0}
C {devices/lab_pin.sym} 1560 0 0 0 {name=l18 lab=vbpc}
C {devices/lab_pin.sym} 1600 30 0 1 {name=l19 lab=vbp}
C {devices/lab_pin.sym} 1600 0 0 1 {name=l20 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1900 0 0 0 {name=MPB W=1 L=2 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {1/2: leaves 0.3 v across MP0} 1970 -50 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1920 -30 0 1 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 1880 0 0 0 {name=l22 lab=vbpc}
C {devices/lab_pin.sym} 1920 30 0 1 {name=l23 lab=vbpc}
C {devices/lab_pin.sym} 1920 0 0 1 {name=l24 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 300 220 0 0 {name=MP1 W=8 L=2 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {matches MP0} 370 170 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 190 0 1 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 280 220 0 0 {name=l26 lab=vbp}
C {devices/lab_pin.sym} 320 250 0 1 {name=l27 lab=pm1}
C {devices/lab_pin.sym} 320 220 0 1 {name=l28 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 620 220 0 0 {name=MP1C W=8 L=1 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {8/1: cascode, keeps 5 ua to 1.0 v} 690 170 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 640 190 0 1 {name=l29 lab=pm1}
C {devices/lab_pin.sym} 600 220 0 0 {name=l30 lab=vbpc}
C {devices/lab_pin.sym} 640 250 0 1 {name=l31 lab=ib_ca}
C {devices/lab_pin.sym} 640 220 0 1 {name=l32 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 940 220 0 0 {name=MP2 W=8 L=2 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {matches MP0} 1010 170 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 960 190 0 1 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 920 220 0 0 {name=l34 lab=vbp}
C {devices/lab_pin.sym} 960 250 0 1 {name=l35 lab=pm2}
C {devices/lab_pin.sym} 960 220 0 1 {name=l36 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1260 220 0 0 {name=MP2C W=8 L=1 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {8/1: cascode, keeps 5 ua to 1.0 v} 1330 170 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1280 190 0 1 {name=l37 lab=pm2}
C {devices/lab_pin.sym} 1240 220 0 0 {name=l38 lab=vbpc}
C {devices/lab_pin.sym} 1280 250 0 1 {name=l39 lab=ib_buf}
C {devices/lab_pin.sym} 1280 220 0 1 {name=l40 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1580 220 0 0 {name=MP3 W=8 L=2 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {matches MP0} 1650 170 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1600 190 0 1 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 1560 220 0 0 {name=l42 lab=vbp}
C {devices/lab_pin.sym} 1600 250 0 1 {name=l43 lab=pm3}
C {devices/lab_pin.sym} 1600 220 0 1 {name=l44 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1900 220 0 0 {name=MP3C W=8 L=1 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {8/1: cascode, keeps 5 ua to 1.0 v} 1970 170 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1920 190 0 1 {name=l45 lab=pm3}
C {devices/lab_pin.sym} 1880 220 0 0 {name=l46 lab=vbpc}
C {devices/lab_pin.sym} 1920 250 0 1 {name=l47 lab=ib_int}
C {devices/lab_pin.sym} 1920 220 0 1 {name=l48 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 300 440 0 0 {name=MP4 W=8 L=2 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {matches MP0} 370 390 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 410 0 1 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 280 440 0 0 {name=l50 lab=vbp}
C {devices/lab_pin.sym} 320 470 0 1 {name=l51 lab=pm4}
C {devices/lab_pin.sym} 320 440 0 1 {name=l52 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 620 440 0 0 {name=MP4C W=8 L=1 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {8/1: cascode, keeps 5 ua to 1.0 v} 690 390 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 640 410 0 1 {name=l53 lab=pm4}
C {devices/lab_pin.sym} 600 440 0 0 {name=l54 lab=vbpc}
C {devices/lab_pin.sym} 640 470 0 1 {name=l55 lab=ib_cana}
C {devices/lab_pin.sym} 640 440 0 1 {name=l56 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 940 440 0 0 {name=MP5 W=8 L=2 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {matches MP0} 1010 390 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 960 410 0 1 {name=l57 lab=vdd}
C {devices/lab_pin.sym} 920 440 0 0 {name=l58 lab=vbp}
C {devices/lab_pin.sym} 960 470 0 1 {name=l59 lab=pm5}
C {devices/lab_pin.sym} 960 440 0 1 {name=l60 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1260 440 0 0 {name=MP5C W=8 L=1 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {8/1: cascode, keeps 5 ua to 1.0 v} 1330 390 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1280 410 0 1 {name=l61 lab=pm5}
C {devices/lab_pin.sym} 1240 440 0 0 {name=l62 lab=vbpc}
C {devices/lab_pin.sym} 1280 470 0 1 {name=l63 lab=ib_canb}
C {devices/lab_pin.sym} 1280 440 0 1 {name=l64 lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 1580 440 0 0 {name=R1 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
T {unit of the vdd/6 divider} 1650 390 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1580 410 0 1 {name=l65 lab=vdd}
C {devices/lab_pin.sym} 1580 470 0 1 {name=l66 lab=rd1}
C {devices/lab_pin.sym} 1560 440 0 0 {name=l67 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1900 440 0 0 {name=R2 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1900 410 0 1 {name=l68 lab=rd1}
C {devices/lab_pin.sym} 1900 470 0 1 {name=l69 lab=rd2}
C {devices/lab_pin.sym} 1880 440 0 0 {name=l70 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 300 660 0 0 {name=R3 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 630 0 1 {name=l71 lab=rd2}
C {devices/lab_pin.sym} 300 690 0 1 {name=l72 lab=vmid}
C {devices/lab_pin.sym} 280 660 0 0 {name=l73 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 620 660 0 0 {name=R4 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 620 630 0 1 {name=l74 lab=vmid}
C {devices/lab_pin.sym} 620 690 0 1 {name=l75 lab=vcm}
C {devices/lab_pin.sym} 600 660 0 0 {name=l76 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 940 660 0 0 {name=R5 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 940 630 0 1 {name=l77 lab=vcm}
C {devices/lab_pin.sym} 940 690 0 1 {name=l78 lab=rd3}
C {devices/lab_pin.sym} 920 660 0 0 {name=l79 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1260 660 0 0 {name=R6 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1260 630 0 1 {name=l80 lab=rd3}
C {devices/lab_pin.sym} 1260 690 0 1 {name=l81 lab=vss}
C {devices/lab_pin.sym} 1240 660 0 0 {name=l82 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1580 660 0 0 {name=C1 model=cap_mim_m3_1 W=40 L=40 MF=1 spiceprefix=X}
T {3.2 pf: holds vcm against switching kicks} 1650 610 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1580 630 0 1 {name=l83 lab=vcm}
C {devices/lab_pin.sym} 1580 690 0 1 {name=l84 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 660 0 0 {name=C2 model=cap_mim_m3_1 W=40 L=40 MF=1 spiceprefix=X}
T {3.2 pf: holds vmid against switching kicks} 1970 610 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1900 630 0 1 {name=l85 lab=vmid}
C {devices/lab_pin.sym} 1900 690 0 1 {name=l86 lab=vss}
C {devices/capa.sym} 300 880 0 0 {name=cw1 m=1 value=20f}
C {devices/lab_pin.sym} 300 850 0 1 {name=l87 lab=vbp}
C {devices/lab_pin.sym} 300 910 0 1 {name=l88 lab=vss}
C {devices/capa.sym} 620 880 0 0 {name=cw2 m=1 value=20f}
C {devices/lab_pin.sym} 620 850 0 1 {name=l89 lab=vbpc}
C {devices/lab_pin.sym} 620 910 0 1 {name=l90 lab=vss}
