* analog test mux
.subckt rajvga_tmux vdd vss tm vgexp dexp outp_i outn_i outp outn tpad vcg_drive vcg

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
XMcp1 copy copy_gate vdd vdd sky130_fd_pr__pfet_01v8 W=20 L=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ three units, as the I_exp master
XMcp2 copy copy_gate vdd vdd sky130_fd_pr__pfet_01v8 W=20 L=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMcp3 copy copy_gate vdd vdd sky130_fd_pr__pfet_01v8 W=20 L=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* switch the copy's gates to vgexp in test mode and off in normal mode
* The lvt cascode leaks about the whole of I_exp at ff, 70 C with its gate at vdd and 2 V across it, so the
* copy itself is turned off. A switch on the gates carries no current and costs the copy no accuracy.
XMgn copy_gate tm vgexp vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMgp copy_gate tmb vgexp vdd sky130_fd_pr__pfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMgoff copy_gate tm vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* cascode the copy to the pad
XMcas tpad vcg copy vdd sky130_fd_pr__pfet_01v8_lvt W=100 L=0.5 nf=1 ad=29 as=29 pd=200.58 ps=200.58 $ lvt, about 0.55 V of VSG at ss, 0 C against 1.0 V for pfet_01v8
XMcasoff vcg_drive tm vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* shift copy and dexp down by one gate voltage
* The master's drain sits 0.33 to 0.45 V below vdd, so regular-VT followers in moderate inversion are needed
* for the pair's tail to keep its VSD at ss and 0 C.
XMfx vdd copy copy1 vss sky130_fd_pr__nfet_01v8 W=0.5 L=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ I_exp/12 from the sinks
XMfs vdd dexp dexp1 vss sky130_fd_pr__nfet_01v8 W=0.5 L=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMsx copy1 nbias vss vss sky130_fd_pr__nfet_01v8 W=1 L=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long for matched sinks
XMss dexp1 nbias vss vss sky130_fd_pr__nfet_01v8 W=1 L=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* compare the shifted levels and drive the cascode gate
* The pair is pfet_01v8, which keeps vcg about 0.13 V below the tail at ff, 70 C, where vcg is highest.
XMtsw tailsw tmb vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMtail tail vgexp tailsw vdd sky130_fd_pr__pfet_01v8 W=5 L=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ I_exp/12, so the loop's bandwidth tracks the cascode's gm
XMpa vcg_drive copy1 tail vdd sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ small gates keep the followers' pole well above the crossover
XMpb mirror dexp1 tail vdd sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMla vcg_drive mirror vss vss sky130_fd_pr__nfet_01v8 W=1 L=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 40 dB of loop gain
XMlb mirror mirror vss vss sky130_fd_pr__nfet_01v8 W=1 L=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bias the followers from vgexp in test mode
XMbsw pbias tmb vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMbias nbias vgexp pbias vdd sky130_fd_pr__pfet_01v8 W=5 L=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ I_exp/12
XMbd nbias nbias vss vss sky130_fd_pr__nfet_01v8 W=1 L=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMbclr nbias tmb vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* estimated wire
Cw_copy_gate copy_gate vss 10f
Cw_copy copy vss 10f
Cw_vcg vcg_drive vss 5f
Cw_copy1 copy1 vss 5f
Cw_dexp1 dexp1 vss 5f
Cw_tail tail vss 5f
Cw_nbias nbias vss 5f
Cw_tmb tmb vss 10f
.ends rajvga_tmux
