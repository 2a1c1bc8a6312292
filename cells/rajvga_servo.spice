* rajvga DC servo
.subckt rajvga_servo vdd vss senp senn isv dp dn

* reference 0.5 uA from isv, 0.1 uA units
XPR1 isv isv vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ weak inversion, so the tail keeps its current at 0.1 V of VSD at ff_hot
XPR2 isv isv vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XPR3 isv isv vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XPR4 isv isv vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XPR5 isv isv vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* corrector tail, 0.2 uA
XPT1 tail isv vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XPT2 tail isv vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* sense bias, four units in series, 25 nA
XPB1 nb isv pb_1 vdd sky130_fd_pr__pfet_01v8 W=10 L=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XPB2 pb_1 isv pb_2 vdd sky130_fd_pr__pfet_01v8 W=10 L=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XPB3 pb_2 isv pb_3 vdd sky130_fd_pr__pfet_01v8 W=10 L=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XPB4 pb_3 isv vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XNB nb nb vss vss sky130_fd_pr__nfet_01v8 W=4 L=2.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 384 times the tail stack's W/L

* sense tail, about 0.065 nA, six units in series
* The sense pair's gm sets the loop's corner, 13 to 26 Hz at the top of the span and 1.0 to 1.4 Hz at the bottom
* over the five corners, with 16 pF; at 0.1 nA the top reached 37 Hz with gain1 at R_int 900 kOhm. Only the integrator's
* own current is this small, and its leakage at 70 C stays far below it.
XNT1 ts nb nt_1 vss sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XNT2 nt_1 nb nt_2 vss sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XNT3 nt_2 nb nt_3 vss sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XNT4 nt_3 nb nt_4 vss sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XNT5 nt_4 nb nt_5 vss sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XNT6 nt_5 nb vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* sense pair on the load taps
XSP cp senp ts vss sky130_fd_pr__nfet_01v8 W=4 L=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long, so the sources sit low and cp keeps 0.25 V of VDS at ss_cold
XSN cn senn ts vss sky130_fd_pr__nfet_01v8 W=4 L=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* integrator loads, gates on the corrector's tail
* The tail node follows the common mode of cp and cn, so the loads close a common-mode loop with no
* extra amplifier, and cp and cn sit one load VSG and one corrector VSG below vdd.
XLP1 cp tail lp vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two in series, weak enough to leave the tail 0.1 V at ff_hot
XLP2 lp tail vdd vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLN1 cn tail ln vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLN2 ln tail vdd vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* integrator capacitor, 16 pF between cp and cn, plates alternated
* A floating capacitor has no common-mode charge to slew at power-up and four times the differential
* capacitance of two grounded ones of its area.
XCP1 cp cn sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
XCP2 cp cn sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
XCP3 cp cn sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
XCP4 cp cn sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
XCP5 cp cn sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
XCP6 cp cn sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
XCP7 cp cn sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
XCP8 cp cn sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
XCN1 cn cp sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
XCN2 cn cp sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
XCN3 cn cp sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
XCN4 cn cp sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
XCN5 cn cp sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
XCN6 cn cp sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
XCN7 cn cp sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
XCN8 cn cp sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36

* corrector pair into the diode nodes, +-0.1 uA of range
XRP tail sp vss sky130_fd_pr__res_high_po w=0.35 l=500 $ 0.5 MOhm halves the pair's flicker current into the diodes
XRN tail sn vss sky130_fd_pr__res_high_po w=0.35 l=500
XCRP dp cp sp vdd sky130_fd_pr__pfet_01v8_lvt W=100 L=1 nf=1 ad=29 as=29 pd=200.58 ps=200.58 $ lvt and wide for a low VSG at ss_cold, 100 um2 for flicker
XCRN dn cn sn vdd sky130_fd_pr__pfet_01v8_lvt W=100 L=1 nf=1 ad=29 as=29 pd=200.58 ps=200.58

* estimated wire
Cw_cp cp vss 5f
Cw_cn cn vss 5f
Cw_tail tail vss 5f
Cw_ts ts vss 2f
Cw_nb nb vss 2f
.ends rajvga_servo
