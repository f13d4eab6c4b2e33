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
