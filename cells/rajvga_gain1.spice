* rajvga gain cell 1
.subckt rajvga_gain1 vdd vss inp inn outp outn vgexp iref1 dp dn

* reference 0.4 uA, input tail 2.4 uA, output tail 4 I_exp; 2.8 uA and 4 I_exp in all
XMR1 iref1 iref1 vss vss sky130_fd_pr__nfet_01v8 W=20 L=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ weak inversion at 0.4 uA, so the tail holds with 0.08 V of VDS at 0.55 V input common mode, ss_cold
XMT1 tail iref1 vss vss sky130_fd_pr__nfet_01v8 W=20 L=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ six units, 1:6 of the reference
XMT2 tail iref1 vss vss sky130_fd_pr__nfet_01v8 W=20 L=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMT3 tail iref1 vss vss sky130_fd_pr__nfet_01v8 W=20 L=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMT4 tail iref1 vss vss sky130_fd_pr__nfet_01v8 W=20 L=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMT5 tail iref1 vss vss sky130_fd_pr__nfet_01v8 W=20 L=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMT6 tail iref1 vss vss sky130_fd_pr__nfet_01v8 W=20 L=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* input pair, four lvt units a side
* 600 um2 a side for flicker; lvt leaves the tail its VDS at 0.55 V of input common mode.
XM11 dp inp sp vss sky130_fd_pr__nfet_01v8_lvt W=100 L=1.5 nf=1 ad=29 as=29 pd=200.58 ps=200.58 $ weak inversion at 1.2 uA a side
XM12 dp inp sp vss sky130_fd_pr__nfet_01v8_lvt W=100 L=1.5 nf=1 ad=29 as=29 pd=200.58 ps=200.58
XM13 dp inp sp vss sky130_fd_pr__nfet_01v8_lvt W=100 L=1.5 nf=1 ad=29 as=29 pd=200.58 ps=200.58
XM14 dp inp sp vss sky130_fd_pr__nfet_01v8_lvt W=100 L=1.5 nf=1 ad=29 as=29 pd=200.58 ps=200.58
XM21 dn inn sn vss sky130_fd_pr__nfet_01v8_lvt W=100 L=1.5 nf=1 ad=29 as=29 pd=200.58 ps=200.58
XM22 dn inn sn vss sky130_fd_pr__nfet_01v8_lvt W=100 L=1.5 nf=1 ad=29 as=29 pd=200.58 ps=200.58
XM23 dn inn sn vss sky130_fd_pr__nfet_01v8_lvt W=100 L=1.5 nf=1 ad=29 as=29 pd=200.58 ps=200.58
XM24 dn inn sn vss sky130_fd_pr__nfet_01v8_lvt W=100 L=1.5 nf=1 ad=29 as=29 pd=200.58 ps=200.58

* source degeneration
* The halves meet at one tail, so the tail's noise stays common mode. I_tail R_S = 0.2 V sets the linear input.
XRS1 sp tail vss sky130_fd_pr__res_high_po w=0.35 l=83 $ R_S 83 kOhm
XRS2 sn tail vss sky130_fd_pr__res_high_po w=0.35 l=83

* diodes on a shifted source, ten lvt units a side (W/L 500)
* A diode's VSD is its VSG, and under 4 U_T its drain term bends the exponential law. At W/L 1600 and L = 1
* they fell to 2.2 U_T at fs_hot_rlow (70 C, fast PMOS); denser and at L = 2, where lvt's VT peaks against
* length, they keep at least 4.4 U_T at every corner. Their slope then sits further from the output pair's,
* which costs about 1 dB of HD3 at the bottom of the span at ss_cold_rlow. lvt's low VSG holds dp near 0.78 V
* at ss_cold, so the input pair keeps its VDS at 1.0 V of input common mode.
XDP1 dp dp vs vdd sky130_fd_pr__pfet_01v8_lvt W=100 L=2 nf=1 ad=29 as=29 pd=200.58 ps=200.58 $ L = 2 for lvt's highest VT; body on vdd, as the output pair's
XDP2 dp dp vs vdd sky130_fd_pr__pfet_01v8_lvt W=100 L=2 nf=1 ad=29 as=29 pd=200.58 ps=200.58
XDP3 dp dp vs vdd sky130_fd_pr__pfet_01v8_lvt W=100 L=2 nf=1 ad=29 as=29 pd=200.58 ps=200.58
XDP4 dp dp vs vdd sky130_fd_pr__pfet_01v8_lvt W=100 L=2 nf=1 ad=29 as=29 pd=200.58 ps=200.58
XDP5 dp dp vs vdd sky130_fd_pr__pfet_01v8_lvt W=100 L=2 nf=1 ad=29 as=29 pd=200.58 ps=200.58
XDP6 dp dp vs vdd sky130_fd_pr__pfet_01v8_lvt W=100 L=2 nf=1 ad=29 as=29 pd=200.58 ps=200.58
XDP7 dp dp vs vdd sky130_fd_pr__pfet_01v8_lvt W=100 L=2 nf=1 ad=29 as=29 pd=200.58 ps=200.58
XDP8 dp dp vs vdd sky130_fd_pr__pfet_01v8_lvt W=100 L=2 nf=1 ad=29 as=29 pd=200.58 ps=200.58
XDP9 dp dp vs vdd sky130_fd_pr__pfet_01v8_lvt W=100 L=2 nf=1 ad=29 as=29 pd=200.58 ps=200.58
XDP10 dp dp vs vdd sky130_fd_pr__pfet_01v8_lvt W=100 L=2 nf=1 ad=29 as=29 pd=200.58 ps=200.58
XDN1 dn dn vs vdd sky130_fd_pr__pfet_01v8_lvt W=100 L=2 nf=1 ad=29 as=29 pd=200.58 ps=200.58 $ L = 2 for lvt's highest VT; body on vdd, as the output pair's
XDN2 dn dn vs vdd sky130_fd_pr__pfet_01v8_lvt W=100 L=2 nf=1 ad=29 as=29 pd=200.58 ps=200.58
XDN3 dn dn vs vdd sky130_fd_pr__pfet_01v8_lvt W=100 L=2 nf=1 ad=29 as=29 pd=200.58 ps=200.58
XDN4 dn dn vs vdd sky130_fd_pr__pfet_01v8_lvt W=100 L=2 nf=1 ad=29 as=29 pd=200.58 ps=200.58
XDN5 dn dn vs vdd sky130_fd_pr__pfet_01v8_lvt W=100 L=2 nf=1 ad=29 as=29 pd=200.58 ps=200.58
XDN6 dn dn vs vdd sky130_fd_pr__pfet_01v8_lvt W=100 L=2 nf=1 ad=29 as=29 pd=200.58 ps=200.58
XDN7 dn dn vs vdd sky130_fd_pr__pfet_01v8_lvt W=100 L=2 nf=1 ad=29 as=29 pd=200.58 ps=200.58
XDN8 dn dn vs vdd sky130_fd_pr__pfet_01v8_lvt W=100 L=2 nf=1 ad=29 as=29 pd=200.58 ps=200.58
XDN9 dn dn vs vdd sky130_fd_pr__pfet_01v8_lvt W=100 L=2 nf=1 ad=29 as=29 pd=200.58 ps=200.58
XDN10 dn dn vs vdd sky130_fd_pr__pfet_01v8_lvt W=100 L=2 nf=1 ad=29 as=29 pd=200.58 ps=200.58
XRV vdd vs vss sky130_fd_pr__res_high_po w=0.35 l=125 $ 125 kOhm at 2.4 uA, 0.3 V: the output tail's VSD, 0.36 V at ss_cold

* output pair, sixteen lvt units a side (W/L 4160)
* Deep in weak inversion, because com sits up to 0.1 V below vs and the pair's slope must move little from
* the bottom to the top of the span, which sets the gain range; short L lowers VT.
XOP1 op dp com vdd sky130_fd_pr__pfet_01v8_lvt W=130 L=0.5 nf=1 ad=37.7 as=37.7 pd=260.58 ps=260.58 $ W = 130 holds the gain range against the denser diodes
XOP2 op dp com vdd sky130_fd_pr__pfet_01v8_lvt W=130 L=0.5 nf=1 ad=37.7 as=37.7 pd=260.58 ps=260.58
XOP3 op dp com vdd sky130_fd_pr__pfet_01v8_lvt W=130 L=0.5 nf=1 ad=37.7 as=37.7 pd=260.58 ps=260.58
XOP4 op dp com vdd sky130_fd_pr__pfet_01v8_lvt W=130 L=0.5 nf=1 ad=37.7 as=37.7 pd=260.58 ps=260.58
XOP5 op dp com vdd sky130_fd_pr__pfet_01v8_lvt W=130 L=0.5 nf=1 ad=37.7 as=37.7 pd=260.58 ps=260.58
XOP6 op dp com vdd sky130_fd_pr__pfet_01v8_lvt W=130 L=0.5 nf=1 ad=37.7 as=37.7 pd=260.58 ps=260.58
XOP7 op dp com vdd sky130_fd_pr__pfet_01v8_lvt W=130 L=0.5 nf=1 ad=37.7 as=37.7 pd=260.58 ps=260.58
XOP8 op dp com vdd sky130_fd_pr__pfet_01v8_lvt W=130 L=0.5 nf=1 ad=37.7 as=37.7 pd=260.58 ps=260.58
XOP9 op dp com vdd sky130_fd_pr__pfet_01v8_lvt W=130 L=0.5 nf=1 ad=37.7 as=37.7 pd=260.58 ps=260.58
XOP10 op dp com vdd sky130_fd_pr__pfet_01v8_lvt W=130 L=0.5 nf=1 ad=37.7 as=37.7 pd=260.58 ps=260.58
XOP11 op dp com vdd sky130_fd_pr__pfet_01v8_lvt W=130 L=0.5 nf=1 ad=37.7 as=37.7 pd=260.58 ps=260.58
XOP12 op dp com vdd sky130_fd_pr__pfet_01v8_lvt W=130 L=0.5 nf=1 ad=37.7 as=37.7 pd=260.58 ps=260.58
XOP13 op dp com vdd sky130_fd_pr__pfet_01v8_lvt W=130 L=0.5 nf=1 ad=37.7 as=37.7 pd=260.58 ps=260.58
XOP14 op dp com vdd sky130_fd_pr__pfet_01v8_lvt W=130 L=0.5 nf=1 ad=37.7 as=37.7 pd=260.58 ps=260.58
XOP15 op dp com vdd sky130_fd_pr__pfet_01v8_lvt W=130 L=0.5 nf=1 ad=37.7 as=37.7 pd=260.58 ps=260.58
XOP16 op dp com vdd sky130_fd_pr__pfet_01v8_lvt W=130 L=0.5 nf=1 ad=37.7 as=37.7 pd=260.58 ps=260.58
XON1 on dn com vdd sky130_fd_pr__pfet_01v8_lvt W=130 L=0.5 nf=1 ad=37.7 as=37.7 pd=260.58 ps=260.58 $ W = 130 holds the gain range against the denser diodes
XON2 on dn com vdd sky130_fd_pr__pfet_01v8_lvt W=130 L=0.5 nf=1 ad=37.7 as=37.7 pd=260.58 ps=260.58
XON3 on dn com vdd sky130_fd_pr__pfet_01v8_lvt W=130 L=0.5 nf=1 ad=37.7 as=37.7 pd=260.58 ps=260.58
XON4 on dn com vdd sky130_fd_pr__pfet_01v8_lvt W=130 L=0.5 nf=1 ad=37.7 as=37.7 pd=260.58 ps=260.58
XON5 on dn com vdd sky130_fd_pr__pfet_01v8_lvt W=130 L=0.5 nf=1 ad=37.7 as=37.7 pd=260.58 ps=260.58
XON6 on dn com vdd sky130_fd_pr__pfet_01v8_lvt W=130 L=0.5 nf=1 ad=37.7 as=37.7 pd=260.58 ps=260.58
XON7 on dn com vdd sky130_fd_pr__pfet_01v8_lvt W=130 L=0.5 nf=1 ad=37.7 as=37.7 pd=260.58 ps=260.58
XON8 on dn com vdd sky130_fd_pr__pfet_01v8_lvt W=130 L=0.5 nf=1 ad=37.7 as=37.7 pd=260.58 ps=260.58
XON9 on dn com vdd sky130_fd_pr__pfet_01v8_lvt W=130 L=0.5 nf=1 ad=37.7 as=37.7 pd=260.58 ps=260.58
XON10 on dn com vdd sky130_fd_pr__pfet_01v8_lvt W=130 L=0.5 nf=1 ad=37.7 as=37.7 pd=260.58 ps=260.58
XON11 on dn com vdd sky130_fd_pr__pfet_01v8_lvt W=130 L=0.5 nf=1 ad=37.7 as=37.7 pd=260.58 ps=260.58
XON12 on dn com vdd sky130_fd_pr__pfet_01v8_lvt W=130 L=0.5 nf=1 ad=37.7 as=37.7 pd=260.58 ps=260.58
XON13 on dn com vdd sky130_fd_pr__pfet_01v8_lvt W=130 L=0.5 nf=1 ad=37.7 as=37.7 pd=260.58 ps=260.58
XON14 on dn com vdd sky130_fd_pr__pfet_01v8_lvt W=130 L=0.5 nf=1 ad=37.7 as=37.7 pd=260.58 ps=260.58
XON15 on dn com vdd sky130_fd_pr__pfet_01v8_lvt W=130 L=0.5 nf=1 ad=37.7 as=37.7 pd=260.58 ps=260.58
XON16 on dn com vdd sky130_fd_pr__pfet_01v8_lvt W=130 L=0.5 nf=1 ad=37.7 as=37.7 pd=260.58 ps=260.58

* cascodes, gates on vss
* They hold the output pair's VSD; their own VSG sets the pair's drains, which leaves both devices saturated.
XCP outp vss op op sky130_fd_pr__pfet_01v8 W=100 L=0.5 nf=1 ad=29 as=29 pd=200.58 ps=200.58 $ own n-well at the source drops the body effect
XCN outn vss on on sky130_fd_pr__pfet_01v8 W=100 L=0.5 nf=1 ad=29 as=29 pd=200.58 ps=200.58

* output tail, 4 I_exp
* Units of W=10 L=10 copy the master's W=20 L=20 within 4% at a quarter of its gate area.
XE1 com vgexp vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XE2 com vgexp vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XE3 com vgexp vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XE4 com vgexp vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XE5 com vgexp vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XE6 com vgexp vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XE7 com vgexp vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XE8 com vgexp vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XE9 com vgexp vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XE10 com vgexp vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XE11 com vgexp vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XE12 com vgexp vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* interstage loads
XRP outp cm vss sky130_fd_pr__res_high_po w=0.35 l=900 $ R_int 900 kOhm: A1 = k (4 I_exp / 2.4 uA) R_int / R_S, k near 1.1 (the diodes' slope); the gain keeps the input small at the bottom of the span
XRN outn cm vss sky130_fd_pr__res_high_po w=0.35 l=900

* output sinks
* The loads' centre tap drives a diode stack that masters the sinks at 20:1, so each sink takes 20/41 of the tail
* and the loads carry signal only. Each sink is a stack of three weak-inversion devices rather than a degenerated
* device: a stack's mismatch moves its current by a fixed fraction at any I_exp, as every other offset of the cell
* does, so a correction at the diode nodes holds at every gain. With 30 kOhm of degeneration that fraction fell
* by half over the span.
XKM1 km_t cm km_1 vss sky130_fd_pr__nfet_01v8_lvt W=22.5 L=1.5 nf=1 ad=6.525 as=6.525 pd=45.58 ps=45.58 $ 1/20 of a side's sinks
XKM2 km_1 cm km_2 vss sky130_fd_pr__nfet_01v8_lvt W=22.5 L=1.5 nf=1 ad=6.525 as=6.525 pd=45.58 ps=45.58
XKM3 km_2 cm vss vss sky130_fd_pr__nfet_01v8_lvt W=22.5 L=1.5 nf=1 ad=6.525 as=6.525 pd=45.58 ps=45.58
XKP1 kp_t cm kp_1a vss sky130_fd_pr__nfet_01v8_lvt W=150 L=1.5 nf=1 ad=43.5 as=43.5 pd=300.58 ps=300.58 $ three stacks a side, 2,000 um2 for matching and flicker
XKP2 kp_1a cm kp_1b vss sky130_fd_pr__nfet_01v8_lvt W=150 L=1.5 nf=1 ad=43.5 as=43.5 pd=300.58 ps=300.58
XKP3 kp_1b cm vss vss sky130_fd_pr__nfet_01v8_lvt W=150 L=1.5 nf=1 ad=43.5 as=43.5 pd=300.58 ps=300.58
XKP4 kp_t cm kp_2a vss sky130_fd_pr__nfet_01v8_lvt W=150 L=1.5 nf=1 ad=43.5 as=43.5 pd=300.58 ps=300.58
XKP5 kp_2a cm kp_2b vss sky130_fd_pr__nfet_01v8_lvt W=150 L=1.5 nf=1 ad=43.5 as=43.5 pd=300.58 ps=300.58
XKP6 kp_2b cm vss vss sky130_fd_pr__nfet_01v8_lvt W=150 L=1.5 nf=1 ad=43.5 as=43.5 pd=300.58 ps=300.58
XKP7 kp_t cm kp_3a vss sky130_fd_pr__nfet_01v8_lvt W=150 L=1.5 nf=1 ad=43.5 as=43.5 pd=300.58 ps=300.58
XKP8 kp_3a cm kp_3b vss sky130_fd_pr__nfet_01v8_lvt W=150 L=1.5 nf=1 ad=43.5 as=43.5 pd=300.58 ps=300.58
XKP9 kp_3b cm vss vss sky130_fd_pr__nfet_01v8_lvt W=150 L=1.5 nf=1 ad=43.5 as=43.5 pd=300.58 ps=300.58
XKN1 kn_t cm kn_1a vss sky130_fd_pr__nfet_01v8_lvt W=150 L=1.5 nf=1 ad=43.5 as=43.5 pd=300.58 ps=300.58
XKN2 kn_1a cm kn_1b vss sky130_fd_pr__nfet_01v8_lvt W=150 L=1.5 nf=1 ad=43.5 as=43.5 pd=300.58 ps=300.58
XKN3 kn_1b cm vss vss sky130_fd_pr__nfet_01v8_lvt W=150 L=1.5 nf=1 ad=43.5 as=43.5 pd=300.58 ps=300.58
XKN4 kn_t cm kn_2a vss sky130_fd_pr__nfet_01v8_lvt W=150 L=1.5 nf=1 ad=43.5 as=43.5 pd=300.58 ps=300.58
XKN5 kn_2a cm kn_2b vss sky130_fd_pr__nfet_01v8_lvt W=150 L=1.5 nf=1 ad=43.5 as=43.5 pd=300.58 ps=300.58
XKN6 kn_2b cm vss vss sky130_fd_pr__nfet_01v8_lvt W=150 L=1.5 nf=1 ad=43.5 as=43.5 pd=300.58 ps=300.58
XKN7 kn_t cm kn_3a vss sky130_fd_pr__nfet_01v8_lvt W=150 L=1.5 nf=1 ad=43.5 as=43.5 pd=300.58 ps=300.58
XKN8 kn_3a cm kn_3b vss sky130_fd_pr__nfet_01v8_lvt W=150 L=1.5 nf=1 ad=43.5 as=43.5 pd=300.58 ps=300.58
XKN9 kn_3b cm vss vss sky130_fd_pr__nfet_01v8_lvt W=150 L=1.5 nf=1 ad=43.5 as=43.5 pd=300.58 ps=300.58

* sink cascodes, gates on cm
* A wide short lvt device over each side's stacks, 43 times their W/L, holds the stacks' drains about 2.5 U_T
* up, so the stacks saturate and the sink's output resistance is multiplied by the cascode's gain. The plain
* stacks shunted the 900 kOhm loads with 6.4 MOhm at the top of the span at ff_hot_rhigh and took 0.9 dB off the
* chain's range. The master carries the same cascode so that the 20:1 copy holds.
* The units are drawn as fingers that share each drain, so each carries half a drain stripe: their junctions
* load the interstage, where they cost 0.05 dB at 10 kHz.
XKMT cm cm km_t vss sky130_fd_pr__nfet_01v8_lvt W=75 L=0.35 nf=1 ad=21.75 as=21.75 pd=150.58 ps=150.58 $ 1/20 of a side's cascode
XKPT1 outp cm kp_t vss sky130_fd_pr__nfet_01v8_lvt W=100 L=0.35 nf=1 ad=14.5 as=29 pd=100.29 ps=200.58 $ fifteen units a side; wider adds interstage capacitance, which costs 10 kHz gain
XKPT2 outp cm kp_t vss sky130_fd_pr__nfet_01v8_lvt W=100 L=0.35 nf=1 ad=14.5 as=29 pd=100.29 ps=200.58
XKPT3 outp cm kp_t vss sky130_fd_pr__nfet_01v8_lvt W=100 L=0.35 nf=1 ad=14.5 as=29 pd=100.29 ps=200.58
XKPT4 outp cm kp_t vss sky130_fd_pr__nfet_01v8_lvt W=100 L=0.35 nf=1 ad=14.5 as=29 pd=100.29 ps=200.58
XKPT5 outp cm kp_t vss sky130_fd_pr__nfet_01v8_lvt W=100 L=0.35 nf=1 ad=14.5 as=29 pd=100.29 ps=200.58
XKPT6 outp cm kp_t vss sky130_fd_pr__nfet_01v8_lvt W=100 L=0.35 nf=1 ad=14.5 as=29 pd=100.29 ps=200.58
XKPT7 outp cm kp_t vss sky130_fd_pr__nfet_01v8_lvt W=100 L=0.35 nf=1 ad=14.5 as=29 pd=100.29 ps=200.58
XKPT8 outp cm kp_t vss sky130_fd_pr__nfet_01v8_lvt W=100 L=0.35 nf=1 ad=14.5 as=29 pd=100.29 ps=200.58
XKPT9 outp cm kp_t vss sky130_fd_pr__nfet_01v8_lvt W=100 L=0.35 nf=1 ad=14.5 as=29 pd=100.29 ps=200.58
XKPT10 outp cm kp_t vss sky130_fd_pr__nfet_01v8_lvt W=100 L=0.35 nf=1 ad=14.5 as=29 pd=100.29 ps=200.58
XKPT11 outp cm kp_t vss sky130_fd_pr__nfet_01v8_lvt W=100 L=0.35 nf=1 ad=14.5 as=29 pd=100.29 ps=200.58
XKPT12 outp cm kp_t vss sky130_fd_pr__nfet_01v8_lvt W=100 L=0.35 nf=1 ad=14.5 as=29 pd=100.29 ps=200.58
XKPT13 outp cm kp_t vss sky130_fd_pr__nfet_01v8_lvt W=100 L=0.35 nf=1 ad=14.5 as=29 pd=100.29 ps=200.58
XKPT14 outp cm kp_t vss sky130_fd_pr__nfet_01v8_lvt W=100 L=0.35 nf=1 ad=14.5 as=29 pd=100.29 ps=200.58
XKPT15 outp cm kp_t vss sky130_fd_pr__nfet_01v8_lvt W=100 L=0.35 nf=1 ad=14.5 as=29 pd=100.29 ps=200.58
XKNT1 outn cm kn_t vss sky130_fd_pr__nfet_01v8_lvt W=100 L=0.35 nf=1 ad=14.5 as=29 pd=100.29 ps=200.58
XKNT2 outn cm kn_t vss sky130_fd_pr__nfet_01v8_lvt W=100 L=0.35 nf=1 ad=14.5 as=29 pd=100.29 ps=200.58
XKNT3 outn cm kn_t vss sky130_fd_pr__nfet_01v8_lvt W=100 L=0.35 nf=1 ad=14.5 as=29 pd=100.29 ps=200.58
XKNT4 outn cm kn_t vss sky130_fd_pr__nfet_01v8_lvt W=100 L=0.35 nf=1 ad=14.5 as=29 pd=100.29 ps=200.58
XKNT5 outn cm kn_t vss sky130_fd_pr__nfet_01v8_lvt W=100 L=0.35 nf=1 ad=14.5 as=29 pd=100.29 ps=200.58
XKNT6 outn cm kn_t vss sky130_fd_pr__nfet_01v8_lvt W=100 L=0.35 nf=1 ad=14.5 as=29 pd=100.29 ps=200.58
XKNT7 outn cm kn_t vss sky130_fd_pr__nfet_01v8_lvt W=100 L=0.35 nf=1 ad=14.5 as=29 pd=100.29 ps=200.58
XKNT8 outn cm kn_t vss sky130_fd_pr__nfet_01v8_lvt W=100 L=0.35 nf=1 ad=14.5 as=29 pd=100.29 ps=200.58
XKNT9 outn cm kn_t vss sky130_fd_pr__nfet_01v8_lvt W=100 L=0.35 nf=1 ad=14.5 as=29 pd=100.29 ps=200.58
XKNT10 outn cm kn_t vss sky130_fd_pr__nfet_01v8_lvt W=100 L=0.35 nf=1 ad=14.5 as=29 pd=100.29 ps=200.58
XKNT11 outn cm kn_t vss sky130_fd_pr__nfet_01v8_lvt W=100 L=0.35 nf=1 ad=14.5 as=29 pd=100.29 ps=200.58
XKNT12 outn cm kn_t vss sky130_fd_pr__nfet_01v8_lvt W=100 L=0.35 nf=1 ad=14.5 as=29 pd=100.29 ps=200.58
XKNT13 outn cm kn_t vss sky130_fd_pr__nfet_01v8_lvt W=100 L=0.35 nf=1 ad=14.5 as=29 pd=100.29 ps=200.58
XKNT14 outn cm kn_t vss sky130_fd_pr__nfet_01v8_lvt W=100 L=0.35 nf=1 ad=14.5 as=29 pd=100.29 ps=200.58
XKNT15 outn cm kn_t vss sky130_fd_pr__nfet_01v8_lvt W=100 L=0.35 nf=1 ad=14.5 as=29 pd=100.29 ps=200.58

* estimated wire
Cw_tail tail vss 5f
Cw_sp sp vss 5f
Cw_sn sn vss 5f
Cw_vs vs vss 5f
Cw_dp dp vss 5f
Cw_dn dn vss 5f
Cw_com com vss 5f
Cw_op op vss 5f
Cw_on on vss 5f
Cw_cm cm vss 5f
Cw_km_t km_t vss 5f
Cw_kp_t kp_t vss 5f
Cw_kn_t kn_t vss 5f
.ends rajvga_gain1
