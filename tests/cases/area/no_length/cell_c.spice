* area test cell with a device that has no length
.subckt cell_c a vss
XM1 a a vss vss sky130_fd_pr__nfet_01v8 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
.ends cell_c
