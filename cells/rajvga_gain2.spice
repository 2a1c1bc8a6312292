* rajvga gain cell 2
.subckt rajvga_gain2 vdd vss inp inn outp outn vgexp iref2

* reference and input tail
XPR iref2 iref2 vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPT tail iref2 vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* input pair
XP1 dp inp tail vdd sky130_fd_pr__pfet_01v8 W=100 L=2 nf=1 ad=29 as=29 pd=200.58 ps=200.58 $ 0.01 uA/sq keeps VSG low for the tail
XP2 dn inn tail vdd sky130_fd_pr__pfet_01v8 W=100 L=2 nf=1 ad=29 as=29 pd=200.58 ps=200.58

* diodes on vss
XN1 dp dp vss vss sky130_fd_pr__nfet_01v8 W=30 L=3 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ IC below 0.1 at 0.5 uA, 90 um2 for flicker
XN2 dn dn vss vss sky130_fd_pr__nfet_01v8 W=30 L=3 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58

* output pair
XQ1 outp dp com vss sky130_fd_pr__nfet_01v8_lvt W=400 L=1 nf=1 ad=116 as=116 pd=800.6 ps=800.6 $ lvt sits 150 mV below the diodes, so the tail keeps its VDS
XQ2 outn dn com vss sky130_fd_pr__nfet_01v8_lvt W=400 L=1 nf=1 ad=116 as=116 pd=800.6 ps=800.6

* half copy of I_exp
XE1 ex vgexp vdd vdd sky130_fd_pr__pfet_01v8 W=20 L=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XE2 ex vgexp vdd vdd sky130_fd_pr__pfet_01v8 W=20 L=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* output tail, twice the half copy
XK ex ex ks vss sky130_fd_pr__nfet_01v8 W=80 L=8 nf=1 ad=23.2 as=23.2 pd=160.6 ps=160.6 $ weak inversion, VDSAT near 0.1 V
XT1 com ex vss vss sky130_fd_pr__nfet_01v8 W=80 L=8 nf=1 ad=23.2 as=23.2 pd=160.6 ps=160.6
XT2 com ex vss vss sky130_fd_pr__nfet_01v8 W=80 L=8 nf=1 ad=23.2 as=23.2 pd=160.6 ps=160.6

* master degeneration
* Degenerate the master so the tail grows slightly faster than I_exp. This cancels the
* output pairs' falling gm/ID and output conductance, which compress the gain at the top.
XRK ks vss vss sky130_fd_pr__res_high_po w=0.35 l=26

* estimated wire
Cw_tail tail vss 5f
Cw_dp dp vss 5f
Cw_dn dn vss 5f
Cw_com com vss 5f
Cw_ex ex vss 5f
Cw_ks ks vss 2f
.ends rajvga_gain2
