* rajvga four-squarer converter core
.subckt rajvga_core vdd vss ina inb ivc sab scd

* VC stack, a replica of one squarer at zero input, so G = 2 I(ivc)
XVU1 ivc ivc vu_1 vss sky130_fd_pr__nfet_01v8_lvt W=14 L=14 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ upper, K/1.5 as in the squarers
XVU2 vu_1 ivc vu_2 vss sky130_fd_pr__nfet_01v8_lvt W=14 L=14 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58
XVU3 vu_2 ivc vy vss sky130_fd_pr__nfet_01v8_lvt W=14 L=14 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58
XVL1 vy vy vl_1 vss sky130_fd_pr__nfet_01v8_lvt W=14 L=14 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ lower, W/L 0.5, IC near 4 at 1.6 uA
XVL2 vl_1 vy vss vss sky130_fd_pr__nfet_01v8_lvt W=14 L=14 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58

* squarer A, input I_C + I_i
XAU1 sab ivc au_1 vss sky130_fd_pr__nfet_01v8_lvt W=14 L=14 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ upper: three L=14 segments, K/1.5 against the lower for body effect
XAU2 au_1 ivc au_2 vss sky130_fd_pr__nfet_01v8_lvt W=14 L=14 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58
XAU3 au_2 ivc ina vss sky130_fd_pr__nfet_01v8_lvt W=14 L=14 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58
XAD1 ina ina ad_1 vss sky130_fd_pr__nfet_01v8_lvt W=14 L=14 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ diode: two L=14 segments, 392 um2
XAD2 ad_1 ina vss vss sky130_fd_pr__nfet_01v8_lvt W=14 L=14 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58
XAC1 sab ina ac_1 vss sky130_fd_pr__nfet_01v8_lvt W=14 L=14 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ output copy of the diode
XAC2 ac_1 ina vss vss sky130_fd_pr__nfet_01v8_lvt W=14 L=14 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58

* squarer B, input 0.8 I_C
XBU1 sab ivc bu_1 vss sky130_fd_pr__nfet_01v8_lvt W=14 L=14 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58
XBU2 bu_1 ivc bu_2 vss sky130_fd_pr__nfet_01v8_lvt W=14 L=14 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58
XBU3 bu_2 ivc inb vss sky130_fd_pr__nfet_01v8_lvt W=14 L=14 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58
XBD1 inb inb bd_1 vss sky130_fd_pr__nfet_01v8_lvt W=14 L=14 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58
XBD2 bd_1 inb vss vss sky130_fd_pr__nfet_01v8_lvt W=14 L=14 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58
XBC1 sab inb bc_1 vss sky130_fd_pr__nfet_01v8_lvt W=14 L=14 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58
XBC2 bc_1 inb vss vss sky130_fd_pr__nfet_01v8_lvt W=14 L=14 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58

* squarer C, no input
XCU1 scd ivc cu_1 vss sky130_fd_pr__nfet_01v8_lvt W=14 L=14 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58
XCU2 cu_1 ivc cu_2 vss sky130_fd_pr__nfet_01v8_lvt W=14 L=14 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58
XCU3 cu_2 ivc xc vss sky130_fd_pr__nfet_01v8_lvt W=14 L=14 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58
XCD1 xc xc cd_1 vss sky130_fd_pr__nfet_01v8_lvt W=14 L=14 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58
XCD2 cd_1 xc vss vss sky130_fd_pr__nfet_01v8_lvt W=14 L=14 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58
XCC1 scd xc cc_1 vss sky130_fd_pr__nfet_01v8_lvt W=14 L=14 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58
XCC2 cc_1 xc vss vss sky130_fd_pr__nfet_01v8_lvt W=14 L=14 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58

* squarer D, no input
XDU1 scd ivc du_1 vss sky130_fd_pr__nfet_01v8_lvt W=14 L=14 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58
XDU2 du_1 ivc du_2 vss sky130_fd_pr__nfet_01v8_lvt W=14 L=14 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58
XDU3 du_2 ivc xd vss sky130_fd_pr__nfet_01v8_lvt W=14 L=14 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58
XDD1 xd xd dd_1 vss sky130_fd_pr__nfet_01v8_lvt W=14 L=14 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58
XDD2 dd_1 xd vss vss sky130_fd_pr__nfet_01v8_lvt W=14 L=14 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58
XDC1 scd xd dc_1 vss sky130_fd_pr__nfet_01v8_lvt W=14 L=14 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58
XDC2 dc_1 xd vss vss sky130_fd_pr__nfet_01v8_lvt W=14 L=14 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58
.ends rajvga_core
