* rajvga DC servo of gain cell 1
.subckt rajvga_servo1 vdd vss senp senn isv dp dn

* reference 0.5 uA from isv, 0.1 uA units
XPR1 isv isv vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XPR2 isv isv vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XPR3 isv isv vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XPR4 isv isv vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XPR5 isv isv vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* NMOS reference for the corrector tails, 0.1 uA
XPN nr isv vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XNR nr nr vss vss sky130_fd_pr__nfet_01v8 W=5 L=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* sense bias: 25 nA into an NMOS diode, a 1:384 copy, then a PMOS diode for the tail
XPB1 nb isv pb_1 vdd sky130_fd_pr__pfet_01v8 W=10 L=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XPB2 pb_1 isv pb_2 vdd sky130_fd_pr__pfet_01v8 W=10 L=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XPB3 pb_2 isv pb_3 vdd sky130_fd_pr__pfet_01v8 W=10 L=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XPB4 pb_3 isv vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XNB nb nb vss vss sky130_fd_pr__nfet_01v8 W=4 L=2.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNS1 ps nb ns_1 vss sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XNS2 ns_1 nb ns_2 vss sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XNS3 ns_2 nb ns_3 vss sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XNS4 ns_3 nb ns_4 vss sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XNS5 ns_4 nb ns_5 vss sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XNS6 ns_5 nb vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPS ps ps vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPT ts ps vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* sense pair on gain1's outputs, a string of five a side
* The interstage DC left after a gain step is this pair's offset times the step, so the pair is 2,000 um2 a side.
* Long strings keep the pair's output resistance high, because the integrator's swing over the correction
* range otherwise reaches the input as an offset. Bodies sit on vdd: a well on the common source hung its
* capacitance on a node that moves at twice the tone, which showed up as HD2 at 100 Hz.
XSP1 md senp sp1_1 vdd sky130_fd_pr__pfet_01v8 W=20 L=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ about 65 pA a side
XSP2 sp1_1 senp sp1_2 vdd sky130_fd_pr__pfet_01v8 W=20 L=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XSP3 sp1_2 senp sp1_3 vdd sky130_fd_pr__pfet_01v8 W=20 L=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XSP4 sp1_3 senp sp1_4 vdd sky130_fd_pr__pfet_01v8 W=20 L=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XSP5 sp1_4 senp ts vdd sky130_fd_pr__pfet_01v8 W=20 L=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XSN1 int senn sn1_1 vdd sky130_fd_pr__pfet_01v8 W=20 L=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XSN2 sn1_1 senn sn1_2 vdd sky130_fd_pr__pfet_01v8 W=20 L=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XSN3 sn1_2 senn sn1_3 vdd sky130_fd_pr__pfet_01v8 W=20 L=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XSN4 sn1_3 senn sn1_4 vdd sky130_fd_pr__pfet_01v8 W=20 L=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XSN5 sn1_4 senn ts vdd sky130_fd_pr__pfet_01v8 W=20 L=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* mirror load on the replica's source node
* Its W/L gives md the replica's current density, so md, vr and the integrator's output all sit at one level and
* the pair's drains see equal voltages at every corner.
XMD1 md md md_1 vss sky130_fd_pr__nfet_01v8 W=5 L=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMD2 md_1 md md_2 vss sky130_fd_pr__nfet_01v8 W=5 L=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMD3 md_2 md md_3 vss sky130_fd_pr__nfet_01v8 W=5 L=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMD4 md_3 md md_4 vss sky130_fd_pr__nfet_01v8 W=5 L=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMD5 md_4 md md_5 vss sky130_fd_pr__nfet_01v8 W=5 L=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMD6 md_5 md md_6 vss sky130_fd_pr__nfet_01v8 W=5 L=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMD7 md_6 md sr vss sky130_fd_pr__nfet_01v8 W=5 L=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMO1 int md mo_1 vss sky130_fd_pr__nfet_01v8 W=5 L=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMO2 mo_1 md mo_2 vss sky130_fd_pr__nfet_01v8 W=5 L=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMO3 mo_2 md mo_3 vss sky130_fd_pr__nfet_01v8 W=5 L=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMO4 mo_3 md mo_4 vss sky130_fd_pr__nfet_01v8 W=5 L=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMO5 mo_4 md mo_5 vss sky130_fd_pr__nfet_01v8 W=5 L=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMO6 mo_5 md mo_6 vss sky130_fd_pr__nfet_01v8 W=5 L=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMO7 mo_6 md sr vss sky130_fd_pr__nfet_01v8 W=5 L=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* integrator, 24 pF from int to the corrector's reference
* Sets the loop's corner, 1.4 Hz at the bottom of the span and 4.7 Hz at the top at tt: slower raises the
* start-up time, faster lets the sense pair's second harmonic through at 100 Hz.
XC1 int vr sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
XC2 int vr sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
XC3 int vr sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
XC4 int vr sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
XC5 int vr sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
XC6 int vr sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
XC7 int vr sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
XC8 int vr sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
XC9 int vr sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
XC10 int vr sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
XC11 int vr sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
XC12 int vr sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
XC13 int vr sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
XC14 int vr sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
XC15 int vr sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
XC16 int vr sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
XC17 int vr sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
XC18 int vr sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
XC19 int vr sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
XC20 int vr sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
XC21 int vr sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
XC22 int vr sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
XC23 int vr sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
XC24 int vr sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36


* start-up, 16 pF from md to vr
* The mirror's diode charges at pA, so without this md needs about 100 ms to reach its level after power-up and
* the integrator runs away meanwhile; md sits at vr in operation, so the capacitor starts it there.
XCS1 md vr sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
XCS2 md vr sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
XCS3 md vr sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
XCS4 md vr sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
XCS5 md vr sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
XCS6 md vr sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
XCS7 md vr sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
XCS8 md vr sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
XCS9 md vr sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
XCS10 md vr sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
XCS11 md vr sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
XCS12 md vr sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
XCS13 md vr sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
XCS14 md vr sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
XCS15 md vr sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
XCS16 md vr sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36

* corrector reference: a replica side over 0.2 V of resistor
XPQ vr isv vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCR vr vr sr vss sky130_fd_pr__nfet_01v8 W=200 L=1 nf=1 ad=58 as=58 pd=400.58 ps=400.58
XRR sr vss vss sky130_fd_pr__res_high_po w=0.35 l=2000

* corrector, split tails of 0.3 uA, sinking from the cell's diode nodes
* Each side is three fingers, one into the diode node and two into vdd, so the loop's gain falls to a third
* while the correction keeps its +-0.1 uA range; each finger runs at the replica's current density.
XCP1 dp vr sp vss sky130_fd_pr__nfet_01v8 W=200 L=1 nf=1 ad=58 as=58 pd=400.58 ps=400.58
XCP2 vdd vr sp vss sky130_fd_pr__nfet_01v8 W=200 L=1 nf=1 ad=58 as=58 pd=400.58 ps=400.58
XCP3 vdd vr sp vss sky130_fd_pr__nfet_01v8 W=200 L=1 nf=1 ad=58 as=58 pd=400.58 ps=400.58
XCN1 dn int sn vss sky130_fd_pr__nfet_01v8 W=200 L=1 nf=1 ad=58 as=58 pd=400.58 ps=400.58
XCN2 vdd int sn vss sky130_fd_pr__nfet_01v8 W=200 L=1 nf=1 ad=58 as=58 pd=400.58 ps=400.58
XCN3 vdd int sn vss sky130_fd_pr__nfet_01v8 W=200 L=1 nf=1 ad=58 as=58 pd=400.58 ps=400.58
XRD sp sn vss sky130_fd_pr__res_high_po w=0.35 l=1100 $ 1.1 MOhm, so the integrator swings +-0.25 V over the range
XTP1 sp nr vss vss sky130_fd_pr__nfet_01v8 W=5 L=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XTP2 sp nr vss vss sky130_fd_pr__nfet_01v8 W=5 L=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XTP3 sp nr vss vss sky130_fd_pr__nfet_01v8 W=5 L=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XTN1 sn nr vss vss sky130_fd_pr__nfet_01v8 W=5 L=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XTN2 sn nr vss vss sky130_fd_pr__nfet_01v8 W=5 L=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XTN3 sn nr vss vss sky130_fd_pr__nfet_01v8 W=5 L=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* estimated wire
Cw_int int vss 5f
Cw_md md vss 5f
Cw_ts ts vss 5f
Cw_vr vr vss 5f
Cw_sr sr vss 5f
Cw_sp sp vss 2f
Cw_sn sn vss 2f
.ends rajvga_servo1
