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
