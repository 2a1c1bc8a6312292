* area test cell b
.subckt cell_b vdd vss a
XM1 a a vss vss sky130_fd_pr__nfet_01v8_lvt W=100 L=5 nf=1 ad=29 as=29 pd=200.58 ps=200.58
Xsub a vss cell_a
.ends cell_b
