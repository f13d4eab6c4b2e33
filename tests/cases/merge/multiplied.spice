.subckt pair vdd vss ina fa tail
X1 fa ina tail tail sky130_fd_pr__pfet_01v8_lvt ad=1.45 pd=10.29 as=2.9 ps=20.58 w=10 l=0.35 m=2
.ends pair
