* control transconductor
.subckt rajvga_vi vdd vss vc vcref ii ibvi

* bias diode, one 0.5 uA unit, W/L 4 for a low VSDAT
XMB ibvi ibvi vdd vdd sky130_fd_pr__pfet_01v8 W=20 L=5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* tail, vc side, four units for 2 uA
XMT1A s1 ibvi vdd vdd sky130_fd_pr__pfet_01v8 W=20 L=5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMT1B s1 ibvi vdd vdd sky130_fd_pr__pfet_01v8 W=20 L=5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMT1C s1 ibvi vdd vdd sky130_fd_pr__pfet_01v8 W=20 L=5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMT1D s1 ibvi vdd vdd sky130_fd_pr__pfet_01v8 W=20 L=5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* tail, vcref side, four units for 2 uA
XMT2A s2 ibvi vdd vdd sky130_fd_pr__pfet_01v8 W=20 L=5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMT2B s2 ibvi vdd vdd sky130_fd_pr__pfet_01v8 W=20 L=5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMT2C s2 ibvi vdd vdd sky130_fd_pr__pfet_01v8 W=20 L=5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMT2D s2 ibvi vdd vdd sky130_fd_pr__pfet_01v8 W=20 L=5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* input pair, W/L 120 and short L to keep VSG low at ss and 0 C
XMP1 d1 vc s1 vdd sky130_fd_pr__pfet_01v8 W=120 L=1 nf=1 ad=34.8 as=34.8 pd=240.58 ps=240.58
XMP2 ii vcref s2 vdd sky130_fd_pr__pfet_01v8 W=120 L=1 nf=1 ad=34.8 as=34.8 pd=240.58 ps=240.58

* degeneration, 515 kOhm for Gm of 3.5 uS (a = 0.7) with gm R near 17
XR1 s1 r1 vss sky130_fd_pr__res_high_po w=0.35 l=105
XR2 r1 r2 vss sky130_fd_pr__res_high_po w=0.35 l=105
XR3 r2 r3 vss sky130_fd_pr__res_high_po w=0.35 l=105
XR4 r3 s2 vss sky130_fd_pr__res_high_po w=0.35 l=105

* output mirror
* Regular VT, so that the diode sits near the core node at 1.25 uA and the copy's
* VDS matches its own at vc = vcref.
XMN1 d1 d1 vss vss sky130_fd_pr__nfet_01v8 W=16 L=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMN2 ii d1 vss vss sky130_fd_pr__nfet_01v8 W=16 L=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* estimated wire
Cw_s1 s1 vss 5f
Cw_s2 s2 vss 5f
Cw_d1 d1 vss 5f
Cw_ibvi ibvi vss 5f
.ends rajvga_vi
