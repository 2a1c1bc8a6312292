* rajvga bias distribution
.subckt rajvga_bias vdd vss ibias ic ia ib ivc ivi iref1 iref2 ifab ifcd ilimhi ilimlo isv1 isv2

* ibias reference, 0.5 uA NMOS units
XNB1 ibias ibias vss vss sky130_fd_pr__nfet_01v8 W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1 uA/sq, moderate inversion, VDSAT near 0.15 V
XNB2 ibias ibias vss vss sky130_fd_pr__nfet_01v8 W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* feed of the PMOS reference, 0.5 uA
XNP1 pref ibias vss vss sky130_fd_pr__nfet_01v8 W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* transconductor bias, 0.5 uA out of ivi
XNV1 ivi ibias vss vss sky130_fd_pr__nfet_01v8 W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* gain2 reference, 0.5 uA out of iref2
XNR1 iref2 ibias vss vss sky130_fd_pr__nfet_01v8 W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* DC servo references, 0.5 uA out of isv1 and isv2
XNS1 isv1 ibias vss vss sky130_fd_pr__nfet_01v8 W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNS2 isv2 ibias vss vss sky130_fd_pr__nfet_01v8 W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* follower sinks, 1 uA each
* The least that keeps both mirror loops at 60 deg with the summing-node capacitors in rajvga_expmir.
XNFA1 ifab ibias vss vss sky130_fd_pr__nfet_01v8 W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNFA2 ifab ibias vss vss sky130_fd_pr__nfet_01v8 W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNFC1 ifcd ibias vss vss sky130_fd_pr__nfet_01v8 W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNFC2 ifcd ibias vss vss sky130_fd_pr__nfet_01v8 W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* PMOS reference, 0.1 uA units
XPR1 pref pref vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=10 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 0.25 uA/sq, low VDSAT leaves VC room at ss_cold
XPR2 pref pref vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=10 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPR3 pref pref vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=10 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPR4 pref pref vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=10 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPR5 pref pref vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=10 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* VC stack current, 0.8 uA, so G = 1.6 uA whatever I_C
XPV1 ivc pref vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=10 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPV2 ivc pref vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=10 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPV3 ivc pref vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=10 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPV4 ivc pref vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=10 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPV5 ivc pref vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=10 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPV6 ivc pref vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=10 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPV7 ivc pref vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=10 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPV8 ivc pref vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=10 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* gain1 reference, 0.4 uA into iref1
XPG1 iref1 pref vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=10 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPG2 iref1 pref vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=10 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPG3 iref1 pref vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=10 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPG4 iref1 pref vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=10 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* I_C reference, 0.5 uA NMOS units at I_C = 1 uA
XNC1 ic ic vss vss sky130_fd_pr__nfet_01v8 W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNC2 ic ic vss vss sky130_fd_pr__nfet_01v8 W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNCP1 pic ic vss vss sky130_fd_pr__nfet_01v8 W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNCP2 pic ic vss vss sky130_fd_pr__nfet_01v8 W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* I_C sources, 0.2 I_C units
XPC1 pic pic vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=10 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPC2 pic pic vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=10 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPC3 pic pic vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=10 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPC4 pic pic vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=10 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPC5 pic pic vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=10 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* squarer A input, I_C
XPA1 ia pic vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=10 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPA2 ia pic vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=10 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPA3 ia pic vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=10 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPA4 ia pic vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=10 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPA5 ia pic vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=10 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* window centre, 0.05 I_C more into squarer A
* Four units in series give a quarter unit. The law is asymmetric, so the window sits a little above x = 0.
XPA6 ia pic pa_1 vdd sky130_fd_pr__pfet_01v8 W=4 L=10 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPA7 pa_1 pic pa_2 vdd sky130_fd_pr__pfet_01v8 W=4 L=10 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPA8 pa_2 pic pa_3 vdd sky130_fd_pr__pfet_01v8 W=4 L=10 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPA9 pa_3 pic vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=10 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* control current limits, 0.125 I_C out of ilimhi and 0.105 I_C out of ilimlo
XNH1 ilimhi ic nh_1 vss sky130_fd_pr__nfet_01v8 W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ four units in series, a quarter unit
XNH2 nh_1 ic nh_2 vss sky130_fd_pr__nfet_01v8 W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNH3 nh_2 ic nh_3 vss sky130_fd_pr__nfet_01v8 W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNH4 nh_3 ic vss vss sky130_fd_pr__nfet_01v8 W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNL1 ilimlo ic nl_1 vss sky130_fd_pr__nfet_01v8 W=3.36 L=8 nf=1 ad=0.97 as=0.97 pd=7.3 ps=7.3 $ four in series at W=3.36, 0.105 I_C
XNL2 nl_1 ic nl_2 vss sky130_fd_pr__nfet_01v8 W=3.36 L=8 nf=1 ad=0.97 as=0.97 pd=7.3 ps=7.3
XNL3 nl_2 ic nl_3 vss sky130_fd_pr__nfet_01v8 W=3.36 L=8 nf=1 ad=0.97 as=0.97 pd=7.3 ps=7.3
XNL4 nl_3 ic vss vss sky130_fd_pr__nfet_01v8 W=3.36 L=8 nf=1 ad=0.97 as=0.97 pd=7.3 ps=7.3

* squarer B input, 0.8 I_C, set on the measured law
XPB1 ib pic vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=10 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPB2 ib pic vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=10 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPB3 ib pic vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=10 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPB4 ib pic vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=10 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* estimated wire loads
Cw_pref pref vss 20f
Cw_pic pic vss 20f
Cw_ibias ibias vss 20f
.ends rajvga_bias
