* area test cell a
.subckt cell_a vdd vss a b
XM1 a b vss vss sky130_fd_pr__nfet_01v8 W=10 L=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 20 um2
XM2 a b vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XR1 a b vss sky130_fd_pr__res_high_po w=0.35 l=100
XC1 a vss sky130_fd_pr__cap_mim_m3_1 W=30 L=20 m=3
Cw_a a vss 5f
.ends cell_a
