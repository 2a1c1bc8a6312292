* area test cell with a garbled width
.subckt cell_d a vss
XM1 a a vss vss sky130_fd_pr__nfet_01v8 W=ten L=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
.ends cell_d
