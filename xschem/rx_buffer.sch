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
