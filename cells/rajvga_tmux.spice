* analog test mux
.subckt rajvga_tmux vdd vss tm vgexp sab outp_i outn_i outp outn tpad

* pull down a floating tm
XMpd1 tm vdd pd vss sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ weak, W=0.42 L=20 has a bad ss bin
XMpd2 pd vdd vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ two in series, about 0.3 uA at tm high

* decode tm
XMinvp tmb tm vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ L above minimum for leakage
XMinvn tmb tm vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* pass the outputs in normal mode
XMtgpn outp tmb outp_i vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt, still on at 1.0 V common mode
XMtgpp outp tm outp_i vdd sky130_fd_pr__pfet_01v8 W=4 L=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ covers the upper common mode at ss
XMtgnn outn tmb outn_i vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMtgnp outn tm outn_i vdd sky130_fd_pr__pfet_01v8 W=4 L=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* copy I_exp for the pad
XMcp1 copy vgexp vdd vdd sky130_fd_pr__pfet_01v8 W=20 L=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ three units, as the I_exp master
XMcp2 copy vgexp vdd vdd sky130_fd_pr__pfet_01v8 W=20 L=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMcp3 copy vgexp vdd vdd sky130_fd_pr__pfet_01v8 W=20 L=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* cascode the copy to the pad
XMcas tpad vcg copy vdd sky130_fd_pr__pfet_01v8 W=100 L=0.5 nf=1 ad=29 as=29 pd=200.58 ps=200.58 $ W/L 200 for a low VSG, copy reaches 1.0 V at ss
XMcasoff vcg tm vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* shift copy and sab down by two gate voltages
* Both levels take the same two followers, so the followers' body effect cancels in the comparison.
XMfx1 vdd copy copy1 vss sky130_fd_pr__nfet_01v8_lvt W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lvt, keeps sab 1.0 V above the sinks
XMfx2 vdd copy1 copy2 vss sky130_fd_pr__nfet_01v8_lvt W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMfs1 vdd sab sab1 vss sky130_fd_pr__nfet_01v8_lvt W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMfs2 vdd sab1 sab2 vss sky130_fd_pr__nfet_01v8_lvt W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMsx1 copy1 nbias vss vss sky130_fd_pr__nfet_01v8 W=1 L=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ I_exp/12, long for matched sinks
XMsx2 copy2 nbias vss vss sky130_fd_pr__nfet_01v8 W=1 L=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMss1 sab1 nbias vss vss sky130_fd_pr__nfet_01v8 W=1 L=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMss2 sab2 nbias vss vss sky130_fd_pr__nfet_01v8 W=1 L=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* compare the shifted levels and drive the cascode gate
XMtsw tailsw tmb vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMtail tail vgexp tailsw vdd sky130_fd_pr__pfet_01v8 W=5 L=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ I_exp/12, tracks the pad current
XMpa vcg copy2 tail vdd sky130_fd_pr__pfet_01v8 W=10 L=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ weak inversion, inputs near 0 V at ss
XMpb mirror sab2 tail vdd sky130_fd_pr__pfet_01v8 W=10 L=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMla vcg mirror vss vss sky130_fd_pr__nfet_01v8 W=1 L=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls vcg to near 0 V at ss
XMlb mirror mirror vss vss sky130_fd_pr__nfet_01v8 W=1 L=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bias the followers from vgexp in test mode
XMbsw pbias tmb vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMbias nbias vgexp pbias vdd sky130_fd_pr__pfet_01v8 W=5 L=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ I_exp/12
XMbd nbias nbias vss vss sky130_fd_pr__nfet_01v8 W=1 L=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMbclr nbias tmb vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* estimated wire
Cw_copy copy vss 10f
Cw_vcg vcg vss 5f
Cw_copy2 copy2 vss 5f
Cw_sab2 sab2 vss 5f
Cw_tail tail vss 5f
Cw_nbias nbias vss 5f
Cw_tmb tmb vss 10f
.ends rajvga_tmux
