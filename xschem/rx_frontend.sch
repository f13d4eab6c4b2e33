v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 0 0 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 0 20 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} 0 40 0 0 {name=p3 lab=rx_a}
C {devices/iopin.sym} 0 60 0 0 {name=p4 lab=rx_b}
C {devices/iopin.sym} 0 80 0 0 {name=p5 lab=out_a}
C {devices/iopin.sym} 0 100 0 0 {name=p6 lab=out_b}
C {devices/iopin.sym} 0 120 0 0 {name=p7 lab=vcm}
C {devices/iopin.sym} 0 140 0 0 {name=p8 lab=ib}
T {input capacitors} 200 -80 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 240 0 0 0 {name=C1 model=cap_mim_m3_1 W=22.21 L=22.21 MF=1 spiceprefix=X}
T {1 pF unit, four per side, bottom plate on the pin} 280 -20 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 240 -30 0 0 {name=l1 lab=ina}
C {devices/lab_pin.sym} 240 30 0 0 {name=l2 lab=rx_a}
C {sky130_fd_pr/cap_mim_m3_1.sym} 240 120 0 0 {name=C5 model=cap_mim_m3_1 W=22.21 L=22.21 MF=1 spiceprefix=X}
T {same as C1} 280 100 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 240 90 0 0 {name=l3 lab=inb}
C {devices/lab_pin.sym} 240 150 0 0 {name=l4 lab=rx_b}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 0 0 0 {name=C2 model=cap_mim_m3_1 W=22.21 L=22.21 MF=1 spiceprefix=X}
T {same as C1} 400 -20 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 360 -30 0 0 {name=l5 lab=ina}
C {devices/lab_pin.sym} 360 30 0 0 {name=l6 lab=rx_a}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 120 0 0 {name=C6 model=cap_mim_m3_1 W=22.21 L=22.21 MF=1 spiceprefix=X}
T {same as C1} 400 100 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 360 90 0 0 {name=l7 lab=inb}
C {devices/lab_pin.sym} 360 150 0 0 {name=l8 lab=rx_b}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 0 0 0 {name=C3 model=cap_mim_m3_1 W=22.21 L=22.21 MF=1 spiceprefix=X}
T {same as C1} 520 -20 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 480 -30 0 0 {name=l9 lab=ina}
C {devices/lab_pin.sym} 480 30 0 0 {name=l10 lab=rx_a}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 120 0 0 {name=C7 model=cap_mim_m3_1 W=22.21 L=22.21 MF=1 spiceprefix=X}
T {same as C1} 520 100 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 480 90 0 0 {name=l11 lab=inb}
C {devices/lab_pin.sym} 480 150 0 0 {name=l12 lab=rx_b}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 0 0 0 {name=C4 model=cap_mim_m3_1 W=22.21 L=22.21 MF=1 spiceprefix=X}
T {same as C1} 640 -20 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 600 -30 0 0 {name=l13 lab=ina}
C {devices/lab_pin.sym} 600 30 0 0 {name=l14 lab=rx_a}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 120 0 0 {name=C8 model=cap_mim_m3_1 W=22.21 L=22.21 MF=1 spiceprefix=X}
T {same as C1} 640 100 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 600 90 0 0 {name=l15 lab=inb}
C {devices/lab_pin.sym} 600 150 0 0 {name=l16 lab=rx_b}
T {feedback} 800 -80 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 840 0 0 0 {name=R1_1 W=0.35 L=24.125 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 840 -30 0 0 {name=l17_0a lab=out_a}
C {devices/lab_pin.sym} 840 30 0 0 {name=l17_0b lab=rfb_a1}
C {devices/lab_pin.sym} 820 0 0 0 {name=l17_0c lab=vss}
C {sky130_fd_pr/res_high_po.sym} 870 0 0 0 {name=R1_2 W=0.35 L=24.125 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 870 -30 0 0 {name=l17_1a lab=rfb_a1}
C {devices/lab_pin.sym} 870 30 0 0 {name=l17_1b lab=rfb_a2}
C {devices/lab_pin.sym} 850 0 0 0 {name=l17_1c lab=vss}
C {sky130_fd_pr/res_high_po.sym} 900 0 0 0 {name=R1_3 W=0.35 L=24.125 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 -30 0 0 {name=l17_2a lab=rfb_a2}
C {devices/lab_pin.sym} 900 30 0 0 {name=l17_2b lab=rfb_a3}
C {devices/lab_pin.sym} 880 0 0 0 {name=l17_2c lab=vss}
C {sky130_fd_pr/res_high_po.sym} 930 0 0 0 {name=R1_4 W=0.35 L=24.125 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 930 -30 0 0 {name=l17_3a lab=rfb_a3}
C {devices/lab_pin.sym} 930 30 0 0 {name=l17_3b lab=rfb_a4}
C {devices/lab_pin.sym} 910 0 0 0 {name=l17_3c lab=vss}
C {sky130_fd_pr/res_high_po.sym} 960 0 0 0 {name=R1_5 W=0.35 L=24.125 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 960 -30 0 0 {name=l17_4a lab=rfb_a4}
C {devices/lab_pin.sym} 960 30 0 0 {name=l17_4b lab=rfb_a5}
C {devices/lab_pin.sym} 940 0 0 0 {name=l17_4c lab=vss}
C {sky130_fd_pr/res_high_po.sym} 990 0 0 0 {name=R1_6 W=0.35 L=24.125 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 990 -30 0 0 {name=l17_5a lab=rfb_a5}
C {devices/lab_pin.sym} 990 30 0 0 {name=l17_5b lab=rfb_a6}
C {devices/lab_pin.sym} 970 0 0 0 {name=l17_5c lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1020 0 0 0 {name=R1_7 W=0.35 L=24.125 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l17_6a lab=rfb_a6}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l17_6b lab=rfb_a7}
C {devices/lab_pin.sym} 1000 0 0 0 {name=l17_6c lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1050 0 0 0 {name=R1_8 W=0.35 L=24.125 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1050 -30 0 0 {name=l17_7a lab=rfb_a7}
C {devices/lab_pin.sym} 1050 30 0 0 {name=l17_7b lab=ina}
C {devices/lab_pin.sym} 1030 0 0 0 {name=l17_7c lab=vss}
T {200 k as eight drawn segments of 24.125 um, each with its head: 40 ns with cfb} 840 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 840 120 0 0 {name=R2_1 W=0.35 L=24.125 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 840 90 0 0 {name=l20_0a lab=out_b}
C {devices/lab_pin.sym} 840 150 0 0 {name=l20_0b lab=rfb_b1}
C {devices/lab_pin.sym} 820 120 0 0 {name=l20_0c lab=vss}
C {sky130_fd_pr/res_high_po.sym} 870 120 0 0 {name=R2_2 W=0.35 L=24.125 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 870 90 0 0 {name=l20_1a lab=rfb_b1}
C {devices/lab_pin.sym} 870 150 0 0 {name=l20_1b lab=rfb_b2}
C {devices/lab_pin.sym} 850 120 0 0 {name=l20_1c lab=vss}
C {sky130_fd_pr/res_high_po.sym} 900 120 0 0 {name=R2_3 W=0.35 L=24.125 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 90 0 0 {name=l20_2a lab=rfb_b2}
C {devices/lab_pin.sym} 900 150 0 0 {name=l20_2b lab=rfb_b3}
C {devices/lab_pin.sym} 880 120 0 0 {name=l20_2c lab=vss}
C {sky130_fd_pr/res_high_po.sym} 930 120 0 0 {name=R2_4 W=0.35 L=24.125 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 930 90 0 0 {name=l20_3a lab=rfb_b3}
C {devices/lab_pin.sym} 930 150 0 0 {name=l20_3b lab=rfb_b4}
C {devices/lab_pin.sym} 910 120 0 0 {name=l20_3c lab=vss}
C {sky130_fd_pr/res_high_po.sym} 960 120 0 0 {name=R2_5 W=0.35 L=24.125 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 960 90 0 0 {name=l20_4a lab=rfb_b4}
C {devices/lab_pin.sym} 960 150 0 0 {name=l20_4b lab=rfb_b5}
C {devices/lab_pin.sym} 940 120 0 0 {name=l20_4c lab=vss}
C {sky130_fd_pr/res_high_po.sym} 990 120 0 0 {name=R2_6 W=0.35 L=24.125 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 990 90 0 0 {name=l20_5a lab=rfb_b5}
C {devices/lab_pin.sym} 990 150 0 0 {name=l20_5b lab=rfb_b6}
C {devices/lab_pin.sym} 970 120 0 0 {name=l20_5c lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1020 120 0 0 {name=R2_7 W=0.35 L=24.125 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1020 90 0 0 {name=l20_6a lab=rfb_b6}
C {devices/lab_pin.sym} 1020 150 0 0 {name=l20_6b lab=rfb_b7}
C {devices/lab_pin.sym} 1000 120 0 0 {name=l20_6c lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1050 120 0 0 {name=R2_8 W=0.35 L=24.125 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1050 90 0 0 {name=l20_7a lab=rfb_b7}
C {devices/lab_pin.sym} 1050 150 0 0 {name=l20_7b lab=inb}
C {devices/lab_pin.sym} 1030 120 0 0 {name=l20_7c lab=vss}
T {same as R1} 840 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 0 0 0 {name=C9 model=cap_mim_m3_1 W=9.85 L=9.85 MF=1 spiceprefix=X}
T {200 fF} 1140 -20 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1100 -30 0 0 {name=l23 lab=ina}
C {devices/lab_pin.sym} 1100 30 0 0 {name=l24 lab=out_a}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 120 0 0 {name=C10 model=cap_mim_m3_1 W=9.85 L=9.85 MF=1 spiceprefix=X}
T {same as C9} 1140 100 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1100 90 0 0 {name=l25 lab=inb}
C {devices/lab_pin.sym} 1100 150 0 0 {name=l26 lab=out_b}
T {folded cascode} 200 260 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 240 340 0 0 {name=M1 W=87 L=1 nf=29 mult=1 ad=12.615 as=12.615 pd=95.41 ps=95.41 nrd=0.003 nrs=0.003 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {150 uA: 29 fingers of the 5 uA unit} 300 320 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 260 370 0 0 {name=l27 lab=tail}
C {devices/lab_pin.sym} 220 340 0 0 {name=l28 lab=vbp}
C {devices/lab_pin.sym} 260 310 0 0 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 260 340 0 0 {name=l30 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 240 480 0 0 {name=M2 W=200 L=0.35 nf=20 mult=1 ad=29 as=29 pd=205.8 ps=205.8 nrd=0.001 nrs=0.001 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {75 uA each, gm/Id 15, lvt for headroom at ss} 300 460 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 260 510 0 0 {name=l31 lab=fa}
C {devices/lab_pin.sym} 220 480 0 0 {name=l32 lab=ina}
C {devices/lab_pin.sym} 260 450 0 0 {name=l33 lab=tail}
C {devices/lab_pin.sym} 260 480 0 0 {name=l34 lab=tail}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 540 480 0 0 {name=M3 W=200 L=0.35 nf=20 mult=1 ad=29 as=29 pd=205.8 ps=205.8 nrd=0.001 nrs=0.001 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {same as M2} 600 460 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 560 510 0 0 {name=l35 lab=fb}
C {devices/lab_pin.sym} 520 480 0 0 {name=l36 lab=inb}
C {devices/lab_pin.sym} 560 450 0 0 {name=l37 lab=tail}
C {devices/lab_pin.sym} 560 480 0 0 {name=l38 lab=tail}
C {sky130_fd_pr/nfet_01v8.sym} 240 640 0 0 {name=M4 W=6 L=1 nf=3 mult=1 ad=0.87 as=0.87 pd=6.87 ps=6.87 nrd=0.0483 nrs=0.0483 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {15 uA fixed share: 3 units, so the cmfb carries most of the fold} 300 620 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 260 610 0 0 {name=l39 lab=fa}
C {devices/lab_pin.sym} 220 640 0 0 {name=l40 lab=ib}
C {devices/lab_pin.sym} 260 670 0 0 {name=l41 lab=vss}
C {devices/lab_pin.sym} 260 640 0 0 {name=l42 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 540 640 0 0 {name=M5 W=6 L=1 nf=3 mult=1 ad=0.87 as=0.87 pd=6.87 ps=6.87 nrd=0.0483 nrs=0.0483 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {same as M4} 600 620 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 560 610 0 0 {name=l43 lab=fb}
C {devices/lab_pin.sym} 520 640 0 0 {name=l44 lab=ib}
C {devices/lab_pin.sym} 560 670 0 0 {name=l45 lab=vss}
C {devices/lab_pin.sym} 560 640 0 0 {name=l46 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 240 780 0 0 {name=M6 W=28 L=0.5 nf=14 mult=1 ad=4.06 as=4.06 pd=32.06 ps=32.06 nrd=0.0104 nrs=0.0104 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {77 uA cmfb share, 7x m18; 0.5 um for a light gate load on vcmfb} 300 760 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 260 750 0 0 {name=l47 lab=fa}
C {devices/lab_pin.sym} 220 780 0 0 {name=l48 lab=vcmfb}
C {devices/lab_pin.sym} 260 810 0 0 {name=l49 lab=vss}
C {devices/lab_pin.sym} 260 780 0 0 {name=l50 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 540 780 0 0 {name=M7 W=28 L=0.5 nf=14 mult=1 ad=4.06 as=4.06 pd=32.06 ps=32.06 nrd=0.0104 nrs=0.0104 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {same as M6} 600 760 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 560 750 0 0 {name=l51 lab=fb}
C {devices/lab_pin.sym} 520 780 0 0 {name=l52 lab=vcmfb}
C {devices/lab_pin.sym} 560 810 0 0 {name=l53 lab=vss}
C {devices/lab_pin.sym} 560 780 0 0 {name=l54 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 840 640 0 0 {name=M8 W=20 L=0.5 nf=4 mult=1 ad=2.9 as=2.9 pd=21.16 ps=21.16 nrd=0.014 nrs=0.014 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {10 uA, wide for gm into the fold} 900 620 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 860 610 0 0 {name=l55 lab=out_a}
C {devices/lab_pin.sym} 820 640 0 0 {name=l56 lab=vncas}
C {devices/lab_pin.sym} 860 670 0 0 {name=l57 lab=fa}
C {devices/lab_pin.sym} 860 640 0 0 {name=l58 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1140 640 0 0 {name=M9 W=20 L=0.5 nf=4 mult=1 ad=2.9 as=2.9 pd=21.16 ps=21.16 nrd=0.014 nrs=0.014 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {same as M8} 1200 620 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1160 610 0 0 {name=l59 lab=out_b}
C {devices/lab_pin.sym} 1120 640 0 0 {name=l60 lab=vncas}
C {devices/lab_pin.sym} 1160 670 0 0 {name=l61 lab=fb}
C {devices/lab_pin.sym} 1160 640 0 0 {name=l62 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 840 340 0 0 {name=M10 W=6 L=1 nf=2 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.048 nrs=0.048 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {10 uA output branch} 900 320 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 860 370 0 0 {name=l63 lab=pa}
C {devices/lab_pin.sym} 820 340 0 0 {name=l64 lab=vbp}
C {devices/lab_pin.sym} 860 310 0 0 {name=l65 lab=vdd}
C {devices/lab_pin.sym} 860 340 0 0 {name=l66 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1140 340 0 0 {name=M11 W=6 L=1 nf=2 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.048 nrs=0.048 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {same as M10} 1200 320 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1160 370 0 0 {name=l67 lab=pb}
C {devices/lab_pin.sym} 1120 340 0 0 {name=l68 lab=vbp}
C {devices/lab_pin.sym} 1160 310 0 0 {name=l69 lab=vdd}
C {devices/lab_pin.sym} 1160 340 0 0 {name=l70 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 840 480 0 0 {name=M12 W=9 L=0.5 nf=3 mult=1 ad=1.305 as=1.305 pd=9.87 ps=9.87 nrd=0.032 nrs=0.032 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {10 uA} 900 460 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 860 510 0 0 {name=l71 lab=out_a}
C {devices/lab_pin.sym} 820 480 0 0 {name=l72 lab=vpcas}
C {devices/lab_pin.sym} 860 450 0 0 {name=l73 lab=pa}
C {devices/lab_pin.sym} 860 480 0 0 {name=l74 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1140 480 0 0 {name=M13 W=9 L=0.5 nf=3 mult=1 ad=1.305 as=1.305 pd=9.87 ps=9.87 nrd=0.032 nrs=0.032 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {same as M12} 1200 460 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1160 510 0 0 {name=l75 lab=out_b}
C {devices/lab_pin.sym} 1120 480 0 0 {name=l76 lab=vpcas}
C {devices/lab_pin.sym} 1160 450 0 0 {name=l77 lab=pb}
C {devices/lab_pin.sym} 1160 480 0 0 {name=l78 lab=vdd}
T {common-mode feedback} 1500 260 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 340 0 0 {name=C11 model=cap_mim_m3_1 W=4.3 L=4.3 MF=1 spiceprefix=X}
T {40 fF: cancels the cms pole} 1740 320 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1700 310 0 0 {name=l85 lab=out_a}
C {devices/lab_pin.sym} 1700 370 0 0 {name=l86 lab=cms}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 480 0 0 {name=C12 model=cap_mim_m3_1 W=4.3 L=4.3 MF=1 spiceprefix=X}
T {same as C11} 1740 460 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1700 450 0 0 {name=l87 lab=out_b}
C {devices/lab_pin.sym} 1700 510 0 0 {name=l88 lab=cms}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1840 340 0 0 {name=M14 W=12 L=1 nf=4 mult=1 ad=1.74 as=1.74 pd=13.16 ps=13.16 nrd=0.0242 nrs=0.0242 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {20 uA cmfb tail: 4 units} 1900 320 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1860 370 0 0 {name=l89 lab=ctail}
C {devices/lab_pin.sym} 1820 340 0 0 {name=l90 lab=vbp}
C {devices/lab_pin.sym} 1860 310 0 0 {name=l91 lab=vdd}
C {devices/lab_pin.sym} 1860 340 0 0 {name=l92 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1840 480 0 0 {name=M15 W=24 L=1 nf=6 mult=1 ad=3.48 as=3.48 pd=25.74 ps=25.74 nrd=0.0121 nrs=0.0121 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {lvt: inputs near vdd/3; wide for gm, which sets the cm error; 1 um raises |vgs| for drain room above the m18 diode at ff 1.62 V} 1900 460 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1860 510 0 0 {name=l93 lab=cdump}
C {devices/lab_pin.sym} 1820 480 0 0 {name=l94 lab=cms}
C {devices/lab_pin.sym} 1860 450 0 0 {name=l95 lab=ctail}
C {devices/lab_pin.sym} 1860 480 0 0 {name=l96 lab=ctail}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2140 480 0 0 {name=M16 W=24 L=1 nf=6 mult=1 ad=3.48 as=3.48 pd=25.74 ps=25.74 nrd=0.0121 nrs=0.0121 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {same as M15} 2200 460 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2160 510 0 0 {name=l97 lab=vcmfb}
C {devices/lab_pin.sym} 2120 480 0 0 {name=l98 lab=vcm}
C {devices/lab_pin.sym} 2160 450 0 0 {name=l99 lab=ctail}
C {devices/lab_pin.sym} 2160 480 0 0 {name=l100 lab=ctail}
C {sky130_fd_pr/nfet_01v8.sym} 1840 640 0 0 {name=M17 W=4 L=0.5 nf=2 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {diode, 7x down from the cmfb sinks} 1900 620 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1860 610 0 0 {name=l101 lab=cdump}
C {devices/lab_pin.sym} 1820 640 0 0 {name=l102 lab=cdump}
C {devices/lab_pin.sym} 1860 670 0 0 {name=l103 lab=vss}
C {devices/lab_pin.sym} 1860 640 0 0 {name=l104 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2140 640 0 0 {name=M18 W=4 L=0.5 nf=2 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {same as M17} 2200 620 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2160 610 0 0 {name=l105 lab=m18d}
C {devices/lab_pin.sym} 2120 640 0 0 {name=l106 lab=vcmfb}
C {devices/lab_pin.sym} 2160 670 0 0 {name=l107 lab=vss}
C {devices/lab_pin.sym} 2160 640 0 0 {name=l108 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2140 800 0 0 {name=M27 W=20 L=0.5 nf=4 mult=1 ad=2.9 as=2.9 pd=21.16 ps=21.16 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {copy of m8: holds m18 at the fold voltage, so the 7x ratio holds at every corner} 2200 780 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2160 770 0 0 {name=l149 lab=vcmfb}
C {devices/lab_pin.sym} 2120 800 0 0 {name=l150 lab=vncas}
C {devices/lab_pin.sym} 2160 830 0 0 {name=l151 lab=m18d}
C {devices/lab_pin.sym} 2160 800 0 0 {name=l152 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 620 0 0 {name=C13 model=cap_mim_m3_1 W=16.73 L=16.73 MF=1 spiceprefix=X}
T {560 fF: with c11 and c12 a lag-lead that holds the cm crossover near 27 MHz} 1740 600 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1700 590 0 0 {name=l153 lab=cms}
C {devices/lab_pin.sym} 1700 650 0 0 {name=l154 lab=vss}
T {bias} 2500 260 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 2540 640 0 0 {name=M19 W=2 L=1 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {5 uA unit, diode takes ib} 2600 620 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2560 610 0 0 {name=l109 lab=ib}
C {devices/lab_pin.sym} 2520 640 0 0 {name=l110 lab=ib}
C {devices/lab_pin.sym} 2560 670 0 0 {name=l111 lab=vss}
C {devices/lab_pin.sym} 2560 640 0 0 {name=l112 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2840 340 0 0 {name=M21 W=3 L=1 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.097 nrs=0.097 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {5 uA unit} 2900 320 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2860 370 0 0 {name=l113 lab=vbp}
C {devices/lab_pin.sym} 2820 340 0 0 {name=l114 lab=vbp}
C {devices/lab_pin.sym} 2860 310 0 0 {name=l115 lab=vdd}
C {devices/lab_pin.sym} 2860 340 0 0 {name=l116 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2840 640 0 0 {name=M22 W=2 L=1 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {same as M19} 2900 620 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2860 610 0 0 {name=l117 lab=vbp}
C {devices/lab_pin.sym} 2820 640 0 0 {name=l118 lab=ib}
C {devices/lab_pin.sym} 2860 670 0 0 {name=l119 lab=vss}
C {devices/lab_pin.sym} 2860 640 0 0 {name=l120 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3140 340 0 0 {name=M23 W=3 L=1 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.097 nrs=0.097 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {same as M21} 3200 320 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3160 370 0 0 {name=l121 lab=vncas}
C {devices/lab_pin.sym} 3120 340 0 0 {name=l122 lab=vbp}
C {devices/lab_pin.sym} 3160 310 0 0 {name=l123 lab=vdd}
C {devices/lab_pin.sym} 3160 340 0 0 {name=l124 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3140 640 0 0 {name=M24 W=0.5 L=1.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {long diode: fold node near 0.27 V} 3200 620 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3160 610 0 0 {name=l125 lab=vncas}
C {devices/lab_pin.sym} 3120 640 0 0 {name=l126 lab=vncas}
C {devices/lab_pin.sym} 3160 670 0 0 {name=l127 lab=vss}
C {devices/lab_pin.sym} 3160 640 0 0 {name=l128 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3440 340 0 0 {name=M25 W=0.6 L=2 nf=1 mult=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 nrd=0.483 nrs=0.483 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {long diode: 0.6 V across m10} 3500 320 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3460 370 0 0 {name=l129 lab=vpcas}
C {devices/lab_pin.sym} 3420 340 0 0 {name=l130 lab=vpcas}
C {devices/lab_pin.sym} 3460 310 0 0 {name=l131 lab=vdd}
C {devices/lab_pin.sym} 3460 340 0 0 {name=l132 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3440 640 0 0 {name=M26 W=2 L=1 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {same as M19} 3500 620 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3460 610 0 0 {name=l133 lab=vpcas}
C {devices/lab_pin.sym} 3420 640 0 0 {name=l134 lab=ib}
C {devices/lab_pin.sym} 3460 670 0 0 {name=l135 lab=vss}
C {devices/lab_pin.sym} 3460 640 0 0 {name=l136 lab=vss}
T {common-mode sense, 400 k as sixteen drawn segments of 24.06 um, each with its head: light load on the outputs} 200 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 240 1040 0 0 {name=R3_1 W=0.35 L=24.06 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 240 1010 0 0 {name=l79_0a lab=out_a}
C {devices/lab_pin.sym} 240 1070 0 0 {name=l79_0b lab=rcm_a1}
C {devices/lab_pin.sym} 220 1040 0 0 {name=l79_0c lab=vss}
C {sky130_fd_pr/res_high_po.sym} 280 1040 0 0 {name=R3_2 W=0.35 L=24.06 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 280 1010 0 0 {name=l79_1a lab=rcm_a1}
C {devices/lab_pin.sym} 280 1070 0 0 {name=l79_1b lab=rcm_a2}
C {devices/lab_pin.sym} 260 1040 0 0 {name=l79_1c lab=vss}
C {sky130_fd_pr/res_high_po.sym} 320 1040 0 0 {name=R3_3 W=0.35 L=24.06 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 320 1010 0 0 {name=l79_2a lab=rcm_a2}
C {devices/lab_pin.sym} 320 1070 0 0 {name=l79_2b lab=rcm_a3}
C {devices/lab_pin.sym} 300 1040 0 0 {name=l79_2c lab=vss}
C {sky130_fd_pr/res_high_po.sym} 360 1040 0 0 {name=R3_4 W=0.35 L=24.06 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 360 1010 0 0 {name=l79_3a lab=rcm_a3}
C {devices/lab_pin.sym} 360 1070 0 0 {name=l79_3b lab=rcm_a4}
C {devices/lab_pin.sym} 340 1040 0 0 {name=l79_3c lab=vss}
C {sky130_fd_pr/res_high_po.sym} 400 1040 0 0 {name=R3_5 W=0.35 L=24.06 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 1010 0 0 {name=l79_4a lab=rcm_a4}
C {devices/lab_pin.sym} 400 1070 0 0 {name=l79_4b lab=rcm_a5}
C {devices/lab_pin.sym} 380 1040 0 0 {name=l79_4c lab=vss}
C {sky130_fd_pr/res_high_po.sym} 440 1040 0 0 {name=R3_6 W=0.35 L=24.06 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 440 1010 0 0 {name=l79_5a lab=rcm_a5}
C {devices/lab_pin.sym} 440 1070 0 0 {name=l79_5b lab=rcm_a6}
C {devices/lab_pin.sym} 420 1040 0 0 {name=l79_5c lab=vss}
C {sky130_fd_pr/res_high_po.sym} 480 1040 0 0 {name=R3_7 W=0.35 L=24.06 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 480 1010 0 0 {name=l79_6a lab=rcm_a6}
C {devices/lab_pin.sym} 480 1070 0 0 {name=l79_6b lab=rcm_a7}
C {devices/lab_pin.sym} 460 1040 0 0 {name=l79_6c lab=vss}
C {sky130_fd_pr/res_high_po.sym} 520 1040 0 0 {name=R3_8 W=0.35 L=24.06 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 520 1010 0 0 {name=l79_7a lab=rcm_a7}
C {devices/lab_pin.sym} 520 1070 0 0 {name=l79_7b lab=rcm_a8}
C {devices/lab_pin.sym} 500 1040 0 0 {name=l79_7c lab=vss}
C {sky130_fd_pr/res_high_po.sym} 560 1040 0 0 {name=R3_9 W=0.35 L=24.06 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 560 1010 0 0 {name=l79_8a lab=rcm_a8}
C {devices/lab_pin.sym} 560 1070 0 0 {name=l79_8b lab=rcm_a9}
C {devices/lab_pin.sym} 540 1040 0 0 {name=l79_8c lab=vss}
C {sky130_fd_pr/res_high_po.sym} 600 1040 0 0 {name=R3_10 W=0.35 L=24.06 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 1010 0 0 {name=l79_9a lab=rcm_a9}
C {devices/lab_pin.sym} 600 1070 0 0 {name=l79_9b lab=rcm_a10}
C {devices/lab_pin.sym} 580 1040 0 0 {name=l79_9c lab=vss}
C {sky130_fd_pr/res_high_po.sym} 640 1040 0 0 {name=R3_11 W=0.35 L=24.06 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 640 1010 0 0 {name=l79_10a lab=rcm_a10}
C {devices/lab_pin.sym} 640 1070 0 0 {name=l79_10b lab=rcm_a11}
C {devices/lab_pin.sym} 620 1040 0 0 {name=l79_10c lab=vss}
C {sky130_fd_pr/res_high_po.sym} 680 1040 0 0 {name=R3_12 W=0.35 L=24.06 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 680 1010 0 0 {name=l79_11a lab=rcm_a11}
C {devices/lab_pin.sym} 680 1070 0 0 {name=l79_11b lab=rcm_a12}
C {devices/lab_pin.sym} 660 1040 0 0 {name=l79_11c lab=vss}
C {sky130_fd_pr/res_high_po.sym} 720 1040 0 0 {name=R3_13 W=0.35 L=24.06 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 720 1010 0 0 {name=l79_12a lab=rcm_a12}
C {devices/lab_pin.sym} 720 1070 0 0 {name=l79_12b lab=rcm_a13}
C {devices/lab_pin.sym} 700 1040 0 0 {name=l79_12c lab=vss}
C {sky130_fd_pr/res_high_po.sym} 760 1040 0 0 {name=R3_14 W=0.35 L=24.06 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 760 1010 0 0 {name=l79_13a lab=rcm_a13}
C {devices/lab_pin.sym} 760 1070 0 0 {name=l79_13b lab=rcm_a14}
C {devices/lab_pin.sym} 740 1040 0 0 {name=l79_13c lab=vss}
C {sky130_fd_pr/res_high_po.sym} 800 1040 0 0 {name=R3_15 W=0.35 L=24.06 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 1010 0 0 {name=l79_14a lab=rcm_a14}
C {devices/lab_pin.sym} 800 1070 0 0 {name=l79_14b lab=rcm_a15}
C {devices/lab_pin.sym} 780 1040 0 0 {name=l79_14c lab=vss}
C {sky130_fd_pr/res_high_po.sym} 840 1040 0 0 {name=R3_16 W=0.35 L=24.06 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 840 1010 0 0 {name=l79_15a lab=rcm_a15}
C {devices/lab_pin.sym} 840 1070 0 0 {name=l79_15b lab=cms}
C {devices/lab_pin.sym} 820 1040 0 0 {name=l79_15c lab=vss}
T {same as R3} 200 1110 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 240 1180 0 0 {name=R4_1 W=0.35 L=24.06 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 240 1150 0 0 {name=l82_0a lab=out_b}
C {devices/lab_pin.sym} 240 1210 0 0 {name=l82_0b lab=rcm_b1}
C {devices/lab_pin.sym} 220 1180 0 0 {name=l82_0c lab=vss}
C {sky130_fd_pr/res_high_po.sym} 280 1180 0 0 {name=R4_2 W=0.35 L=24.06 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 280 1150 0 0 {name=l82_1a lab=rcm_b1}
C {devices/lab_pin.sym} 280 1210 0 0 {name=l82_1b lab=rcm_b2}
C {devices/lab_pin.sym} 260 1180 0 0 {name=l82_1c lab=vss}
C {sky130_fd_pr/res_high_po.sym} 320 1180 0 0 {name=R4_3 W=0.35 L=24.06 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 320 1150 0 0 {name=l82_2a lab=rcm_b2}
C {devices/lab_pin.sym} 320 1210 0 0 {name=l82_2b lab=rcm_b3}
C {devices/lab_pin.sym} 300 1180 0 0 {name=l82_2c lab=vss}
C {sky130_fd_pr/res_high_po.sym} 360 1180 0 0 {name=R4_4 W=0.35 L=24.06 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 360 1150 0 0 {name=l82_3a lab=rcm_b3}
C {devices/lab_pin.sym} 360 1210 0 0 {name=l82_3b lab=rcm_b4}
C {devices/lab_pin.sym} 340 1180 0 0 {name=l82_3c lab=vss}
C {sky130_fd_pr/res_high_po.sym} 400 1180 0 0 {name=R4_5 W=0.35 L=24.06 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 1150 0 0 {name=l82_4a lab=rcm_b4}
C {devices/lab_pin.sym} 400 1210 0 0 {name=l82_4b lab=rcm_b5}
C {devices/lab_pin.sym} 380 1180 0 0 {name=l82_4c lab=vss}
C {sky130_fd_pr/res_high_po.sym} 440 1180 0 0 {name=R4_6 W=0.35 L=24.06 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 440 1150 0 0 {name=l82_5a lab=rcm_b5}
C {devices/lab_pin.sym} 440 1210 0 0 {name=l82_5b lab=rcm_b6}
C {devices/lab_pin.sym} 420 1180 0 0 {name=l82_5c lab=vss}
C {sky130_fd_pr/res_high_po.sym} 480 1180 0 0 {name=R4_7 W=0.35 L=24.06 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 480 1150 0 0 {name=l82_6a lab=rcm_b6}
C {devices/lab_pin.sym} 480 1210 0 0 {name=l82_6b lab=rcm_b7}
C {devices/lab_pin.sym} 460 1180 0 0 {name=l82_6c lab=vss}
C {sky130_fd_pr/res_high_po.sym} 520 1180 0 0 {name=R4_8 W=0.35 L=24.06 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 520 1150 0 0 {name=l82_7a lab=rcm_b7}
C {devices/lab_pin.sym} 520 1210 0 0 {name=l82_7b lab=rcm_b8}
C {devices/lab_pin.sym} 500 1180 0 0 {name=l82_7c lab=vss}
C {sky130_fd_pr/res_high_po.sym} 560 1180 0 0 {name=R4_9 W=0.35 L=24.06 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 560 1150 0 0 {name=l82_8a lab=rcm_b8}
C {devices/lab_pin.sym} 560 1210 0 0 {name=l82_8b lab=rcm_b9}
C {devices/lab_pin.sym} 540 1180 0 0 {name=l82_8c lab=vss}
C {sky130_fd_pr/res_high_po.sym} 600 1180 0 0 {name=R4_10 W=0.35 L=24.06 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 1150 0 0 {name=l82_9a lab=rcm_b9}
C {devices/lab_pin.sym} 600 1210 0 0 {name=l82_9b lab=rcm_b10}
C {devices/lab_pin.sym} 580 1180 0 0 {name=l82_9c lab=vss}
C {sky130_fd_pr/res_high_po.sym} 640 1180 0 0 {name=R4_11 W=0.35 L=24.06 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 640 1150 0 0 {name=l82_10a lab=rcm_b10}
C {devices/lab_pin.sym} 640 1210 0 0 {name=l82_10b lab=rcm_b11}
C {devices/lab_pin.sym} 620 1180 0 0 {name=l82_10c lab=vss}
C {sky130_fd_pr/res_high_po.sym} 680 1180 0 0 {name=R4_12 W=0.35 L=24.06 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 680 1150 0 0 {name=l82_11a lab=rcm_b11}
C {devices/lab_pin.sym} 680 1210 0 0 {name=l82_11b lab=rcm_b12}
C {devices/lab_pin.sym} 660 1180 0 0 {name=l82_11c lab=vss}
C {sky130_fd_pr/res_high_po.sym} 720 1180 0 0 {name=R4_13 W=0.35 L=24.06 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 720 1150 0 0 {name=l82_12a lab=rcm_b12}
C {devices/lab_pin.sym} 720 1210 0 0 {name=l82_12b lab=rcm_b13}
C {devices/lab_pin.sym} 700 1180 0 0 {name=l82_12c lab=vss}
C {sky130_fd_pr/res_high_po.sym} 760 1180 0 0 {name=R4_14 W=0.35 L=24.06 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 760 1150 0 0 {name=l82_13a lab=rcm_b13}
C {devices/lab_pin.sym} 760 1210 0 0 {name=l82_13b lab=rcm_b14}
C {devices/lab_pin.sym} 740 1180 0 0 {name=l82_13c lab=vss}
C {sky130_fd_pr/res_high_po.sym} 800 1180 0 0 {name=R4_15 W=0.35 L=24.06 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 1150 0 0 {name=l82_14a lab=rcm_b14}
C {devices/lab_pin.sym} 800 1210 0 0 {name=l82_14b lab=rcm_b15}
C {devices/lab_pin.sym} 780 1180 0 0 {name=l82_14c lab=vss}
C {sky130_fd_pr/res_high_po.sym} 840 1180 0 0 {name=R4_16 W=0.35 L=24.06 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 840 1150 0 0 {name=l82_15a lab=rcm_b15}
C {devices/lab_pin.sym} 840 1210 0 0 {name=l82_15b lab=cms}
C {devices/lab_pin.sym} 820 1180 0 0 {name=l82_15c lab=vss}
