* rajvga gain cell 1
.subckt rajvga_gain1 vdd vss inp inn outp outn vgexp iref1

* reference and input tail
XMR iref1 iref1 vss vss sky130_fd_pr__nfet_01v8 W=8 L=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ moderate inversion, VDSAT near 0.15 V
XMT tail iref1 vss vss sky130_fd_pr__nfet_01v8 W=8 L=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* input pair
XM1 dp inp tail vss sky130_fd_pr__nfet_01v8_lvt W=200 L=5 nf=1 ad=58 as=58 pd=400.58 ps=400.58 $ gm/ID 28, 1000 um2 for flicker
XM2 dn inn tail vss sky130_fd_pr__nfet_01v8_lvt W=200 L=5 nf=1 ad=58 as=58 pd=400.58 ps=400.58

* diodes on vdd
XD1 dp dp vdd vdd sky130_fd_pr__pfet_01v8 W=50 L=2 nf=1 ad=14.5 as=14.5 pd=100.6 ps=100.6 $ 0.02 uA/sq, low VSG for the input pair at 1.0 V, 100 um2 for offset
XD2 dn dn vdd vdd sky130_fd_pr__pfet_01v8 W=50 L=2 nf=1 ad=14.5 as=14.5 pd=100.6 ps=100.6

* output pair
XO1 outp dp com vdd sky130_fd_pr__pfet_01v8 W=300 L=0.35 nf=1 ad=87 as=87 pd=600.58 ps=600.58 $ short L lowers VT, so the tail keeps 0.15 V
XO2 outn dn com vdd sky130_fd_pr__pfet_01v8 W=300 L=0.35 nf=1 ad=87 as=87 pd=600.58 ps=600.58

* copy of I_exp as output tail
XE1 com vgexp vdd vdd sky130_fd_pr__pfet_01v8 W=20 L=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XE2 com vgexp vdd vdd sky130_fd_pr__pfet_01v8 W=20 L=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XE3 com vgexp vdd vdd sky130_fd_pr__pfet_01v8 W=20 L=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XE4 com vgexp vdd vdd sky130_fd_pr__pfet_01v8 W=20 L=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* interstage loads
XRP outp cm vss sky130_fd_pr__res_high_po w=0.35 l=120 $ R_int 120 kOhm
XRN outn cm vss sky130_fd_pr__res_high_po w=0.35 l=120

* low common mode
XF1 cm dp vdd vdd sky130_fd_pr__pfet_01v8 W=36 L=2 nf=1 ad=10.44 as=10.44 pd=72.58 ps=72.58 $ diode copies give a fixed 0.72 I_ref into cm
XF2 cm dn vdd vdd sky130_fd_pr__pfet_01v8 W=36 L=2 nf=1 ad=10.44 as=10.44 pd=72.58 ps=72.58
XRC cm vss vss sky130_fd_pr__res_high_po w=0.35 l=120

* estimated wire
Cw_tail tail vss 5f
Cw_dp dp vss 5f
Cw_dn dn vss 5f
Cw_com com vss 5f
Cw_cm cm vss 5f
.ends rajvga_gain1
