* two fingers of one input device with drain and source swapped, a finger on another gate,
* a finger of another width, a shorted pair, and elements that must pass through unchanged
.subckt pair vdd vss ina inb fa fb tail
X1 fa ina tail tail sky130_fd_pr__pfet_01v8_lvt ad=1.45 pd=10.29 as=2.9 ps=20.58 w=10 l=0.35
X2 tail ina fa tail sky130_fd_pr__pfet_01v8_lvt ad=2.0 pd=14
+ as=1.0 ps=7 w=10 l=0.35
X3 fb inb tail tail sky130_fd_pr__pfet_01v8_lvt ad=1.45 pd=10.29 as=2.9 ps=20.58 w=10 l=0.35
X4 fa ina tail tail sky130_fd_pr__pfet_01v8_lvt ad=0.87 pd=6.58 as=0.87 ps=6.58 w=6 l=0.35
X5 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.3 ps=3 w=1 l=0.15
X6 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=0.2 pd=2 as=0.2 ps=2 w=1 l=0.15
X7 fa fb vss sky130_fd_pr__res_high_po_0p35 l=24.13
X8 ina fa sky130_fd_pr__cap_mim_m3_1 l=22.21 w=22.21
Cw0 fa fb 5.56702e-15
.ends pair
