* rajvga DC servo of gain cell 2
.subckt rajvga_servo2 vdd vss senp senn isv dp dn

* reference 0.5 uA from isv, 0.1 uA units
XPR1 isv isv vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XPR2 isv isv vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XPR3 isv isv vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XPR4 isv isv vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XPR5 isv isv vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* sense bias: 25 nA into an NMOS diode, then a 1:384 copy as the tail
XPB1 nb isv pb_1 vdd sky130_fd_pr__pfet_01v8 W=10 L=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XPB2 pb_1 isv pb_2 vdd sky130_fd_pr__pfet_01v8 W=10 L=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XPB3 pb_2 isv pb_3 vdd sky130_fd_pr__pfet_01v8 W=10 L=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XPB4 pb_3 isv vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XNB nb nb vss vss sky130_fd_pr__nfet_01v8 W=4 L=2.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNT1 ts nb nt_1 vss sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XNT2 nt_1 nb nt_2 vss sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XNT3 nt_2 nb nt_3 vss sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XNT4 nt_3 nb nt_4 vss sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XNT5 nt_4 nb nt_5 vss sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XNT6 nt_5 nb vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* sense pair on the load taps
* Long strings sit deep in weak inversion, so their sources stay low and the pair keeps its VDS at ss_cold; NMOS,
* because the taps' common mode near 0.9 V leaves a PMOS pair's tail no room at 1.62 V.
XSP1 int senp sp_1 vss sky130_fd_pr__nfet_01v8 W=5 L=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XSP2 sp_1 senp sp_2 vss sky130_fd_pr__nfet_01v8 W=5 L=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XSP3 sp_2 senp sp_3 vss sky130_fd_pr__nfet_01v8 W=5 L=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XSP4 sp_3 senp sp_4 vss sky130_fd_pr__nfet_01v8 W=5 L=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XSP5 sp_4 senp sp_5 vss sky130_fd_pr__nfet_01v8 W=5 L=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XSP6 sp_5 senp sp_6 vss sky130_fd_pr__nfet_01v8 W=5 L=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XSP7 sp_6 senp sp_7 vss sky130_fd_pr__nfet_01v8 W=5 L=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XSP8 sp_7 senp sp_8 vss sky130_fd_pr__nfet_01v8 W=5 L=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XSP9 sp_8 senp sp_9 vss sky130_fd_pr__nfet_01v8 W=5 L=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XSP10 sp_9 senp ts vss sky130_fd_pr__nfet_01v8 W=5 L=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XSN1 md senn sn_1 vss sky130_fd_pr__nfet_01v8 W=5 L=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XSN2 sn_1 senn sn_2 vss sky130_fd_pr__nfet_01v8 W=5 L=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XSN3 sn_2 senn sn_3 vss sky130_fd_pr__nfet_01v8 W=5 L=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XSN4 sn_3 senn sn_4 vss sky130_fd_pr__nfet_01v8 W=5 L=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XSN5 sn_4 senn sn_5 vss sky130_fd_pr__nfet_01v8 W=5 L=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XSN6 sn_5 senn sn_6 vss sky130_fd_pr__nfet_01v8 W=5 L=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XSN7 sn_6 senn sn_7 vss sky130_fd_pr__nfet_01v8 W=5 L=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XSN8 sn_7 senn sn_8 vss sky130_fd_pr__nfet_01v8 W=5 L=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XSN9 sn_8 senn sn_9 vss sky130_fd_pr__nfet_01v8 W=5 L=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XSN10 sn_9 senn ts vss sky130_fd_pr__nfet_01v8 W=5 L=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* mirror load under the replica's source node
* Its W/L gives md the replica's current density, so md, vr and the integrator's output sit at one level.
XMD1 md md md_1 vdd sky130_fd_pr__pfet_01v8 W=5 L=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMD2 md_1 md md_2 vdd sky130_fd_pr__pfet_01v8 W=5 L=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMD3 md_2 md md_3 vdd sky130_fd_pr__pfet_01v8 W=5 L=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMD4 md_3 md md_4 vdd sky130_fd_pr__pfet_01v8 W=5 L=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMD5 md_4 md md_5 vdd sky130_fd_pr__pfet_01v8 W=5 L=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMD6 md_5 md md_6 vdd sky130_fd_pr__pfet_01v8 W=5 L=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMD7 md_6 md sr vdd sky130_fd_pr__pfet_01v8 W=5 L=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMO1 int md mo_1 vdd sky130_fd_pr__pfet_01v8 W=5 L=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMO2 mo_1 md mo_2 vdd sky130_fd_pr__pfet_01v8 W=5 L=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMO3 mo_2 md mo_3 vdd sky130_fd_pr__pfet_01v8 W=5 L=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMO4 mo_3 md mo_4 vdd sky130_fd_pr__pfet_01v8 W=5 L=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMO5 mo_4 md mo_5 vdd sky130_fd_pr__pfet_01v8 W=5 L=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMO6 mo_5 md mo_6 vdd sky130_fd_pr__pfet_01v8 W=5 L=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMO7 mo_6 md sr vdd sky130_fd_pr__pfet_01v8 W=5 L=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* integrator, 24 pF from int to the corrector's reference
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


* start-up, 8 pF from md to vr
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

* corrector reference: a replica side under 0.17 V of resistor
XRR vdd sr vss sky130_fd_pr__res_high_po w=0.35 l=1700
XCR vr vr sr vdd sky130_fd_pr__pfet_01v8 W=200 L=3 nf=1 ad=58 as=58 pd=400.58 ps=400.58
XPN nq isv vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XNN nq nq vss vss sky130_fd_pr__nfet_01v8 W=5 L=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XNQ vr nq vss vss sky130_fd_pr__nfet_01v8 W=5 L=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* corrector, split tails of 75 nA, into the cell's diode nodes
* Each side is three fingers, one into the diode node and two into vss, so the loop's gain falls to a third
* while the correction keeps a +-25 nA range, several times what gain2's offsets ask; each finger runs at the
* replica's current density, and the 25 nA it adds to each diode costs gain2 only 0.3 dB.
XCP1 dp int cp vdd sky130_fd_pr__pfet_01v8 W=50 L=3 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XCP2 vss int cp vdd sky130_fd_pr__pfet_01v8 W=50 L=3 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XCP3 vss int cp vdd sky130_fd_pr__pfet_01v8 W=50 L=3 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XCN1 dn vr cn vdd sky130_fd_pr__pfet_01v8 W=50 L=3 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XCN2 vss vr cn vdd sky130_fd_pr__pfet_01v8 W=50 L=3 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XCN3 vss vr cn vdd sky130_fd_pr__pfet_01v8 W=50 L=3 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XRD cp cn vss sky130_fd_pr__res_high_po w=0.35 l=1100 $ 1.1 MOhm
XTP1 cp isv vdd vdd sky130_fd_pr__pfet_01v8 W=2.5 L=20 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
XTP2 cp isv vdd vdd sky130_fd_pr__pfet_01v8 W=2.5 L=20 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
XTP3 cp isv vdd vdd sky130_fd_pr__pfet_01v8 W=2.5 L=20 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
XTN1 cn isv vdd vdd sky130_fd_pr__pfet_01v8 W=2.5 L=20 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
XTN2 cn isv vdd vdd sky130_fd_pr__pfet_01v8 W=2.5 L=20 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
XTN3 cn isv vdd vdd sky130_fd_pr__pfet_01v8 W=2.5 L=20 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58

* estimated wire
Cw_int int vss 5f
Cw_md md vss 5f
Cw_ts ts vss 5f
Cw_vr vr vss 5f
Cw_sr sr vss 5f
Cw_cp cp vss 2f
Cw_cn cn vss 2f
.ends rajvga_servo2
