* rajvga converter output mirror
.subckt rajvga_expmir vdd vss sab scd iexp vgab_drive vgexp vgcd_drive vgcd_master

* I_exp master, three W=20 L=20 units, weak inversion
XPE1 iexp vgexp vdd vdd sky130_fd_pr__pfet_01v8 W=20 L=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 1,200 um2 for the pad copy's match; 4 units in a copy give 4/3 I_exp
XPE2 iexp vgexp vdd vdd sky130_fd_pr__pfet_01v8 W=20 L=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XPE3 iexp vgexp vdd vdd sky130_fd_pr__pfet_01v8 W=20 L=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* S_CD master, 3 strings of 3 units, W/L 1 at 3.2 uA
XPM11 scd vgcd_master pm1_1 vdd sky130_fd_pr__pfet_01v8 W=20 L=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ strong inversion keeps sigma(I)/I low; 3600 um2
XPM12 pm1_1 vgcd_master pm1_2 vdd sky130_fd_pr__pfet_01v8 W=20 L=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XPM13 pm1_2 vgcd_master vdd vdd sky130_fd_pr__pfet_01v8 W=20 L=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XPM21 scd vgcd_master pm2_1 vdd sky130_fd_pr__pfet_01v8 W=20 L=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XPM22 pm2_1 vgcd_master pm2_2 vdd sky130_fd_pr__pfet_01v8 W=20 L=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XPM23 pm2_2 vgcd_master vdd vdd sky130_fd_pr__pfet_01v8 W=20 L=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XPM31 scd vgcd_master pm3_1 vdd sky130_fd_pr__pfet_01v8 W=20 L=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XPM32 pm3_1 vgcd_master pm3_2 vdd sky130_fd_pr__pfet_01v8 W=20 L=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XPM33 pm3_2 vgcd_master vdd vdd sky130_fd_pr__pfet_01v8 W=20 L=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* S_CD copy into sab, same 3 by 3 array
XPC11 sab vgcd_master pc1_1 vdd sky130_fd_pr__pfet_01v8 W=20 L=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XPC12 pc1_1 vgcd_master pc1_2 vdd sky130_fd_pr__pfet_01v8 W=20 L=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XPC13 pc1_2 vgcd_master vdd vdd sky130_fd_pr__pfet_01v8 W=20 L=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XPC21 sab vgcd_master pc2_1 vdd sky130_fd_pr__pfet_01v8 W=20 L=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XPC22 pc2_1 vgcd_master pc2_2 vdd sky130_fd_pr__pfet_01v8 W=20 L=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XPC23 pc2_2 vgcd_master vdd vdd sky130_fd_pr__pfet_01v8 W=20 L=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XPC31 sab vgcd_master pc3_1 vdd sky130_fd_pr__pfet_01v8 W=20 L=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XPC32 pc3_1 vgcd_master pc3_2 vdd sky130_fd_pr__pfet_01v8 W=20 L=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XPC33 pc3_2 vgcd_master vdd vdd sky130_fd_pr__pfet_01v8 W=20 L=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* level-shift followers, biased by sinks in rajvga_bias
XFA vdd sab vgab_drive vss sky130_fd_pr__nfet_01v8_lvt W=64 L=4 nf=1 ad=18.56 as=18.56 pd=128.58 ps=128.58 $ lvt in weak inversion, the lowest VGS to keep sab off the rail at ff_hot
XFC vdd scd vgcd_drive vss sky130_fd_pr__nfet_01v8_lvt W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt at 8 uA/sq: scd level with sab, so the S_CD copy sees its master's VSD

* dominant poles on the summing nodes
XCAB sab vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 m=8 $ 14 pF against about 25 pF of copy gates on vgexp
XCCD scd vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 m=38 $ 68 pF: the scd follower drives about 40 pF of master and copy gates

* estimated wire loads
Cw_vgexp vgexp vss 50f
Cw_vgcd vgcd_master vss 50f
.ends rajvga_expmir
