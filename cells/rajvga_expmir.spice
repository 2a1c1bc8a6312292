* rajvga converter output mirror
.subckt rajvga_expmir vdd vss sab scd iexp dexp vgab_drive vgexp vgcd_drive vgcd_master

* I_exp master, three W=20 L=20 units, weak inversion
XPE1 dexp vgexp vdd vdd sky130_fd_pr__pfet_01v8 W=20 L=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 1,200 um2 for the pad copy's match; 4 units in a copy give 4/3 I_exp
XPE2 dexp vgexp vdd vdd sky130_fd_pr__pfet_01v8 W=20 L=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XPE3 dexp vgexp vdd vdd sky130_fd_pr__pfet_01v8 W=20 L=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* S_CD master, 3 strings of 2 units, W/L 1.5 at 3.2 uA
XPM11 cdm vgcd_master pm1_1 vdd sky130_fd_pr__pfet_01v8 W=20 L=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ strong inversion keeps sigma(I)/I low; 2400 um2
XPM12 pm1_1 vgcd_master vdd vdd sky130_fd_pr__pfet_01v8 W=20 L=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XPM21 cdm vgcd_master pm2_1 vdd sky130_fd_pr__pfet_01v8 W=20 L=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XPM22 pm2_1 vgcd_master vdd vdd sky130_fd_pr__pfet_01v8 W=20 L=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XPM31 cdm vgcd_master pm3_1 vdd sky130_fd_pr__pfet_01v8 W=20 L=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XPM32 pm3_1 vgcd_master vdd vdd sky130_fd_pr__pfet_01v8 W=20 L=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* S_CD copy into sab, same 3 by 2 array
XPC11 cdc vgcd_master pc1_1 vdd sky130_fd_pr__pfet_01v8 W=20 L=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XPC12 pc1_1 vgcd_master vdd vdd sky130_fd_pr__pfet_01v8 W=20 L=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XPC21 cdc vgcd_master pc2_1 vdd sky130_fd_pr__pfet_01v8 W=20 L=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XPC22 pc2_1 vgcd_master vdd vdd sky130_fd_pr__pfet_01v8 W=20 L=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XPC31 cdc vgcd_master pc3_1 vdd sky130_fd_pr__pfet_01v8 W=20 L=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XPC32 pc3_1 vgcd_master vdd vdd sky130_fd_pr__pfet_01v8 W=20 L=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* cascodes of the S_CD master and its copy
* Their gates sit on the master gate and their bodies on their sources (own n-wells). At W/L 20 each
* runs at about 0.1 V of overdrive, so both arrays keep the same VSD whatever sab does as I_exp moves.
XPKM scd vgcd_master cdm cdm sky130_fd_pr__pfet_01v8 W=80 L=4 nf=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
XPKC sab vgcd_master cdc cdc sky130_fd_pr__pfet_01v8 W=80 L=4 nf=1 ad=23.2 as=23.2 pd=160.58 ps=160.58

* cascode of the I_exp master
* The master's drain then sits 0.33 to 0.45 V below vdd, above sab, so the pad copy can match it with the
* tester's pad at 1.0 V and a 1.62 V supply. At the bottom of the span at ff, 70 C this cascode has only
* about 30 mV and works as a resistor, which the pad loop does not mind because it reads dexp itself.
XPKE iexp vgcd_master dexp dexp sky130_fd_pr__pfet_01v8 W=20 L=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ W/L 20 as the S_CD cascodes, short for a high pole at dexp

* level-shift followers, 1 uA each from sinks in rajvga_bias
* Each sits in its own p-well in deep n-well with its body on its source. The follower then passes its gate's
* ripple whole, so the gate lines follow vdd with the summing nodes. With the body on vss, 1/n of it was lost.
XFA vdd sab vgab_drive vgab_drive sky130_fd_pr__nfet_01v8 W=100 L=1 nf=1 ad=29 as=29 pd=200.58 ps=200.58 $ weak inversion for gm; regular VT puts sab where squarers A and B balance C and D
XFC vdd scd vgcd_drive vgcd_drive sky130_fd_pr__nfet_01v8 W=2 L=6 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long for VGS: scd about 40 mV below sab at the bottom of the span, 50 mV above at the top

* dominant poles on the summing nodes, returned to vdd
* The copies' gates follow the summing nodes, so a summing node held to vss would put all of vdd's ripple
* on every copy's VSG above the loop's bandwidth.
XCAB sab vdd sky130_fd_pr__cap_mim_m3_1 W=30 L=30 m=16 $ 29 pF: 65 deg at the top of the span against 25 pF of copy gates and a 1 uA follower
XCCD scd vdd sky130_fd_pr__cap_mim_m3_1 W=30 L=30 m=64 $ 115 pF: 63 deg, the 1 uA scd follower drives about 40 pF of master and copy gates

* estimated p-well junctions to the deep n-well on vdd
Cw_pwab vgab_drive vdd 150f
Cw_pwcd vgcd_drive vdd 10f

* estimated wire loads
Cw_vgexp vgexp vss 50f
Cw_vgcd vgcd_master vss 50f
Cw_cdm cdm vss 20f
Cw_cdc cdc vss 20f
Cw_dexp dexp vss 10f
.ends rajvga_expmir
