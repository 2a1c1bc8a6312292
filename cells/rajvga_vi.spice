* control transconductor
.subckt rajvga_vi vdd vss vc vcref ii ibvi ilimhi ilimlo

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

* input pair, W/L 120 a side and short L to keep VSG low at ss and 0 C
* Each side is split into twelfths. Ten carry the signal, and one on each side feeds the limits below.
XMP1 d1 vc s1 vdd sky130_fd_pr__pfet_01v8 W=100 L=1 nf=1 ad=29 as=29 pd=200.58 ps=200.58
XMP1L ilimlo vc s1 vdd sky130_fd_pr__pfet_01v8 W=10 L=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ I1/12 for the lower limit
XMP1D vss vc s1 vdd sky130_fd_pr__pfet_01v8 W=10 L=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ loads the vc side as the vcref side is loaded
XMP2 ii vcref s2 vdd sky130_fd_pr__pfet_01v8 W=100 L=1 nf=1 ad=29 as=29 pd=200.58 ps=200.58
XMP2H ilimhi vcref s2 vdd sky130_fd_pr__pfet_01v8 W=10 L=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ I2/12 for the upper limit
XMP2L d2 vcref s2 vdd sky130_fd_pr__pfet_01v8 W=10 L=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ I2/12, mirrored into the lower limit

* degeneration, 415 kOhm for Gm of 3.5 uS (a = 0.7) from ten twelfths of the pair
XR1 s1 r1 vss sky130_fd_pr__res_high_po w=0.35 l=83
XR2 r1 r2 vss sky130_fd_pr__res_high_po w=0.35 l=83
XR3 r2 r3 vss sky130_fd_pr__res_high_po w=0.35 l=83
XR4 r3 s2 vss sky130_fd_pr__res_high_po w=0.35 l=83

* output mirror, ten W=1.6 L=16 units a side
* Regular VT, so that the diode sits near the core node and the copy's VDS matches its own at
* vc = vcref. The limits below copy single units of the same size, which keeps their ratios exact.
XMN1A d1 d1 vss vss sky130_fd_pr__nfet_01v8 W=1.6 L=16 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78
XMN1B d1 d1 vss vss sky130_fd_pr__nfet_01v8 W=1.6 L=16 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78
XMN1C d1 d1 vss vss sky130_fd_pr__nfet_01v8 W=1.6 L=16 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78
XMN1D d1 d1 vss vss sky130_fd_pr__nfet_01v8 W=1.6 L=16 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78
XMN1E d1 d1 vss vss sky130_fd_pr__nfet_01v8 W=1.6 L=16 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78
XMN1F d1 d1 vss vss sky130_fd_pr__nfet_01v8 W=1.6 L=16 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78
XMN1G d1 d1 vss vss sky130_fd_pr__nfet_01v8 W=1.6 L=16 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78
XMN1H d1 d1 vss vss sky130_fd_pr__nfet_01v8 W=1.6 L=16 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78
XMN1I d1 d1 vss vss sky130_fd_pr__nfet_01v8 W=1.6 L=16 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78
XMN1J d1 d1 vss vss sky130_fd_pr__nfet_01v8 W=1.6 L=16 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78
XMN2A ii d1 vss vss sky130_fd_pr__nfet_01v8 W=1.6 L=16 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78
XMN2B ii d1 vss vss sky130_fd_pr__nfet_01v8 W=1.6 L=16 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78
XMN2C ii d1 vss vss sky130_fd_pr__nfet_01v8 W=1.6 L=16 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78
XMN2D ii d1 vss vss sky130_fd_pr__nfet_01v8 W=1.6 L=16 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78
XMN2E ii d1 vss vss sky130_fd_pr__nfet_01v8 W=1.6 L=16 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78
XMN2F ii d1 vss vss sky130_fd_pr__nfet_01v8 W=1.6 L=16 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78
XMN2G ii d1 vss vss sky130_fd_pr__nfet_01v8 W=1.6 L=16 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78
XMN2H ii d1 vss vss sky130_fd_pr__nfet_01v8 W=1.6 L=16 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78
XMN2I ii d1 vss vss sky130_fd_pr__nfet_01v8 W=1.6 L=16 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78
XMN2J ii d1 vss vss sky130_fd_pr__nfet_01v8 W=1.6 L=16 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78

* limits of the control current
* Each limit node compares I2/12 with I1/12 and a share of I_C from rajvga_bias. A diode takes the
* excess of I_i/12 beyond the limit and its copies feed it back to ii, so the limit follows I_C and
* holds even where the vc-side tail leaves saturation near the top of the rail.
XMN3 ilimhi d1 vss vss sky130_fd_pr__nfet_01v8 W=1.6 L=16 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ I1/12
XMN4 d2 d2 vss vss sky130_fd_pr__nfet_01v8 W=1.6 L=16 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78
XMN5 ilimlo d2 vss vss sky130_fd_pr__nfet_01v8 W=1.6 L=16 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ I2/12

* upper limit at about 1.05 I_C, fed back nine times
* A stacked diode keeps the node high enough at the knee for the sinks to stay saturated. Nine of
* the ten twelfths, so that I_i still rises a little beyond the limit and never turns down.
XMH1 ilimhi ilimhi hm vss sky130_fd_pr__nfet_01v8 W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMH2 hm hm vss vss sky130_fd_pr__nfet_01v8 W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMHO1 ii ilimhi ho vss sky130_fd_pr__nfet_01v8 W=36 L=8 nf=1 ad=10.44 as=10.44 pd=72.58 ps=72.58
XMHO2 ho hm vss vss sky130_fd_pr__nfet_01v8 W=36 L=8 nf=1 ad=10.44 as=10.44 pd=72.58 ps=72.58

* lower limit near -I_C, turned over by a PMOS mirror with an output of ten times the diode's W
* A single diode here, so that the vc-side slice keeps its VSD when vc is near 0 V at ss and 0 C.
* The W=40 output falls in another model bin and gives about seven times at ss and 0 C. Squarer A
* still keeps some current down to vc = 0, least at 0.6 uA with res low (0.009 I_C).
XML ilimlo ilimlo vss vss sky130_fd_pr__nfet_01v8 W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMLC pl ilimlo vss vss sky130_fd_pr__nfet_01v8 W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMLP pl pl vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=10 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMLO ii pl vdd vdd sky130_fd_pr__pfet_01v8 W=40 L=10 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58

* estimated wire
Cw_s1 s1 vss 5f
Cw_s2 s2 vss 5f
Cw_d1 d1 vss 5f
Cw_ibvi ibvi vss 5f
Cw_limhi ilimhi vss 5f
Cw_limlo ilimlo vss 5f
Cw_d2 d2 vss 5f
Cw_pl pl vss 5f
.ends rajvga_vi
