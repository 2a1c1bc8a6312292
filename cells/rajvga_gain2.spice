* rajvga gain cell 2
.subckt rajvga_gain2 vdd vss inp inn outp outn vgexp iref2 dp dn

* reference 0.5 uA, split input tails 0.625 uA each
XPR1 iref2 iref2 vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPR2 iref2 iref2 vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPR3 iref2 iref2 vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPR4 iref2 iref2 vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPT11 sp iref2 vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ split, so the degeneration drops no DC and the tails keep their VSD at ss_cold
XPT12 sp iref2 vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPT13 sp iref2 vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPT14 sp iref2 vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPT15 sp iref2 vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPT21 sn iref2 vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPT22 sn iref2 vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPT23 sn iref2 vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPT24 sn iref2 vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPT25 sn iref2 vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* input pair
XP11 dp inp sp vdd sky130_fd_pr__pfet_01v8 W=100 L=2 nf=1 ad=29.0 as=29.0 pd=200.58 ps=200.58 $ low VSG leaves the tails their VSD at 0.5 V in
XP12 dp inp sp vdd sky130_fd_pr__pfet_01v8 W=100 L=2 nf=1 ad=29.0 as=29.0 pd=200.58 ps=200.58
XP13 dp inp sp vdd sky130_fd_pr__pfet_01v8 W=100 L=2 nf=1 ad=29.0 as=29.0 pd=200.58 ps=200.58
XP14 dp inp sp vdd sky130_fd_pr__pfet_01v8 W=100 L=2 nf=1 ad=29.0 as=29.0 pd=200.58 ps=200.58
XP21 dn inn sn vdd sky130_fd_pr__pfet_01v8 W=100 L=2 nf=1 ad=29.0 as=29.0 pd=200.58 ps=200.58
XP22 dn inn sn vdd sky130_fd_pr__pfet_01v8 W=100 L=2 nf=1 ad=29.0 as=29.0 pd=200.58 ps=200.58
XP23 dn inn sn vdd sky130_fd_pr__pfet_01v8 W=100 L=2 nf=1 ad=29.0 as=29.0 pd=200.58 ps=200.58
XP24 dn inn sn vdd sky130_fd_pr__pfet_01v8 W=100 L=2 nf=1 ad=29.0 as=29.0 pd=200.58 ps=200.58

* source degeneration
XRS sp sn vss sky130_fd_pr__res_high_po w=0.35 l=480 $ I_ref R_S/2 = 0.3 V of linear input

* diodes on a shifted source
* They match the output pair's device and current density near mid-span, so the pair copies their large-signal
* law and not only its slope. The shared source resistor carries no signal and gives the tail its VDS.
XN11 dp dp ds vss sky130_fd_pr__nfet_01v8_lvt W=400 L=1 nf=1 ad=116.0 as=116.0 pd=800.58 ps=800.58 $ 1.25 nA/um as the output pair near mid-span, 800 um2 for flicker
XN12 dp dp ds vss sky130_fd_pr__nfet_01v8_lvt W=400 L=1 nf=1 ad=116.0 as=116.0 pd=800.58 ps=800.58
XN21 dn dn ds vss sky130_fd_pr__nfet_01v8_lvt W=400 L=1 nf=1 ad=116.0 as=116.0 pd=800.58 ps=800.58
XN22 dn dn ds vss sky130_fd_pr__nfet_01v8_lvt W=400 L=1 nf=1 ad=116.0 as=116.0 pd=800.58 ps=800.58
XRV ds vss vss sky130_fd_pr__res_high_po w=0.35 l=150 $ 150 kOhm at 1.28 uA, 0.2 V

* output pair, 2 I_exp a side
XQP1 op dp com vss sky130_fd_pr__nfet_01v8_lvt W=400 L=1 nf=1 ad=116.0 as=116.0 pd=800.58 ps=800.58 $ as the diodes; their source shift gives the tail its VDS
XQP2 op dp com vss sky130_fd_pr__nfet_01v8_lvt W=400 L=1 nf=1 ad=116.0 as=116.0 pd=800.58 ps=800.58
XQN1 on dn com vss sky130_fd_pr__nfet_01v8_lvt W=400 L=1 nf=1 ad=116.0 as=116.0 pd=800.58 ps=800.58
XQN2 on dn com vss sky130_fd_pr__nfet_01v8_lvt W=400 L=1 nf=1 ad=116.0 as=116.0 pd=800.58 ps=800.58

* cascodes
XCP outp vbn op vss sky130_fd_pr__nfet_01v8_lvt W=400 L=1 nf=1 ad=116.0 as=116.0 pd=800.58 ps=800.58 $ hold the output pair's VDS against its output conductance
XCN outn vbn on vss sky130_fd_pr__nfet_01v8_lvt W=400 L=1 nf=1 ad=116.0 as=116.0 pd=800.58 ps=800.58

* cascode bias, 0.03 uA
XBP vbn iref2 vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBN1 vbn vbn bn_1 vss sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ four in series hold 5 uA/sq of regular VT, which puts vbn 0.5 V above the diodes
XBN2 bn_1 vbn bn_2 vss sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XBN3 bn_2 vbn bn_3 vss sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XBN4 bn_3 vbn ds vss sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* tail master, I_exp/3
* The copy's cascode holds its VSD near the I_exp master's. At 1.5 V of VSD against the master's 0.4 V the copy
* ratio fell 2.5% from the bottom to the top of the span, which took 0.2 dB off the range.
XE ec vgexp vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XEC ex iref2 ec vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ the sources' cascode density, so both copies sit at one VSD
XK ex ex vss vss sky130_fd_pr__nfet_01v8 W=10 L=8 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ weak inversion, VDSAT near 0.1 V

* output tail, 4 I_exp
XT1 com ex vss vss sky130_fd_pr__nfet_01v8 W=10 L=8 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XT2 com ex vss vss sky130_fd_pr__nfet_01v8 W=10 L=8 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XT3 com ex vss vss sky130_fd_pr__nfet_01v8 W=10 L=8 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XT4 com ex vss vss sky130_fd_pr__nfet_01v8 W=10 L=8 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XT5 com ex vss vss sky130_fd_pr__nfet_01v8 W=10 L=8 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XT6 com ex vss vss sky130_fd_pr__nfet_01v8 W=10 L=8 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XT7 com ex vss vss sky130_fd_pr__nfet_01v8 W=10 L=8 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XT8 com ex vss vss sky130_fd_pr__nfet_01v8 W=10 L=8 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XT9 com ex vss vss sky130_fd_pr__nfet_01v8 W=10 L=8 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XT10 com ex vss vss sky130_fd_pr__nfet_01v8 W=10 L=8 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XT11 com ex vss vss sky130_fd_pr__nfet_01v8 W=10 L=8 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XT12 com ex vss vss sky130_fd_pr__nfet_01v8 W=10 L=8 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* output sources, 2 I_exp a side
* Each source feeds its side's share of the tail, so the loads carry signal only and the output common mode
* stays at the load's divider whatever the gain.
* W=9.9 trims them against the cascoded tail. At W=10 they ran 3% over it and lifted the output common mode by
* 40 mV at the top of the span, which left servo2's sense pair 9 mV of headroom at sf_cold; at W=9.8 the output
* stage compressed at ss_hot (THD at 100 Hz -51 dB).
XCP1 scp vgexp vdd vdd sky130_fd_pr__pfet_01v8 W=9.9 L=10 nf=1 ad=2.871 as=2.871 pd=20.38 ps=20.38
XCP2 scp vgexp vdd vdd sky130_fd_pr__pfet_01v8 W=9.9 L=10 nf=1 ad=2.871 as=2.871 pd=20.38 ps=20.38
XCP3 scp vgexp vdd vdd sky130_fd_pr__pfet_01v8 W=9.9 L=10 nf=1 ad=2.871 as=2.871 pd=20.38 ps=20.38
XCP4 scp vgexp vdd vdd sky130_fd_pr__pfet_01v8 W=9.9 L=10 nf=1 ad=2.871 as=2.871 pd=20.38 ps=20.38
XCP5 scp vgexp vdd vdd sky130_fd_pr__pfet_01v8 W=9.9 L=10 nf=1 ad=2.871 as=2.871 pd=20.38 ps=20.38
XCP6 scp vgexp vdd vdd sky130_fd_pr__pfet_01v8 W=9.9 L=10 nf=1 ad=2.871 as=2.871 pd=20.38 ps=20.38
XCN1 scn vgexp vdd vdd sky130_fd_pr__pfet_01v8 W=9.9 L=10 nf=1 ad=2.871 as=2.871 pd=20.38 ps=20.38
XCN2 scn vgexp vdd vdd sky130_fd_pr__pfet_01v8 W=9.9 L=10 nf=1 ad=2.871 as=2.871 pd=20.38 ps=20.38
XCN3 scn vgexp vdd vdd sky130_fd_pr__pfet_01v8 W=9.9 L=10 nf=1 ad=2.871 as=2.871 pd=20.38 ps=20.38
XCN4 scn vgexp vdd vdd sky130_fd_pr__pfet_01v8 W=9.9 L=10 nf=1 ad=2.871 as=2.871 pd=20.38 ps=20.38
XCN5 scn vgexp vdd vdd sky130_fd_pr__pfet_01v8 W=9.9 L=10 nf=1 ad=2.871 as=2.871 pd=20.38 ps=20.38
XCN6 scn vgexp vdd vdd sky130_fd_pr__pfet_01v8 W=9.9 L=10 nf=1 ad=2.871 as=2.871 pd=20.38 ps=20.38

* source cascodes, gates on the reference
* lvt on the reference's gate line leaves the sources 0.4 to 0.6 V of VSD. Uncascoded, the sources shunted the
* 640 kOhm loads with 15 MOhm at the top of the span and took 0.25 dB off the range.
XSCP outp iref2 scp vdd sky130_fd_pr__pfet_01v8_lvt W=24 L=2 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
XSCN outn iref2 scn vdd sky130_fd_pr__pfet_01v8_lvt W=24 L=2 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58

* estimated wire
Cw_sp sp vss 5f
Cw_sn sn vss 5f
Cw_ds ds vss 5f
Cw_dp dp vss 5f
Cw_dn dn vss 5f
Cw_com com vss 5f
Cw_op op vss 5f
Cw_on on vss 5f
Cw_vbn vbn vss 5f
Cw_ex ex vss 5f
Cw_ec ec vss 5f
Cw_scp scp vss 5f
Cw_scn scn vss 5f
.ends rajvga_gain2
