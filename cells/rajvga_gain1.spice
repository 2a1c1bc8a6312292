* rajvga gain cell 1
.subckt rajvga_gain1 vdd vss inp inn outp outn vgexp iref1 dp dn

* reference 0.4 uA, input tail 4 uA
XMR1 iref1 iref1 vss vss sky130_fd_pr__nfet_01v8 W=8 L=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ moderate inversion, VDSAT near 0.15 V
XMT1 tail iref1 vss vss sky130_fd_pr__nfet_01v8 W=8 L=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMT2 tail iref1 vss vss sky130_fd_pr__nfet_01v8 W=8 L=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMT3 tail iref1 vss vss sky130_fd_pr__nfet_01v8 W=8 L=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMT4 tail iref1 vss vss sky130_fd_pr__nfet_01v8 W=8 L=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMT5 tail iref1 vss vss sky130_fd_pr__nfet_01v8 W=8 L=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMT6 tail iref1 vss vss sky130_fd_pr__nfet_01v8 W=8 L=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMT7 tail iref1 vss vss sky130_fd_pr__nfet_01v8 W=8 L=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMT8 tail iref1 vss vss sky130_fd_pr__nfet_01v8 W=8 L=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMT9 tail iref1 vss vss sky130_fd_pr__nfet_01v8 W=8 L=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMT10 tail iref1 vss vss sky130_fd_pr__nfet_01v8 W=8 L=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* input pair
XM1 dp inp sp vss sky130_fd_pr__nfet_01v8_lvt W=200 L=5 nf=1 ad=58.0 as=58.0 pd=400.58 ps=400.58 $ 1000 um2 for flicker
XM2 dn inn sn vss sky130_fd_pr__nfet_01v8_lvt W=200 L=5 nf=1 ad=58.0 as=58.0 pd=400.58 ps=400.58

* source degeneration
* The halves meet at one tail, so the tail's noise stays common mode. I_ref R_S = 0.2 V sets the linear input.
XRS1 sp tail vss sky130_fd_pr__res_high_po w=0.35 l=50 $ R_S 50 kOhm, 0.1 V drop
XRS2 sn tail vss sky130_fd_pr__res_high_po w=0.35 l=50

* diodes on a shifted source
* They match the output pair's device and current density at the bottom of the span, where the swing is largest,
* so the pair copies their large-signal law and not only its slope. The shared source resistor carries no
* signal and gives the tail its VSD.
XD11 dp dp vs vdd sky130_fd_pr__pfet_01v8 W=300 L=0.35 nf=1 ad=87 as=87 pd=600.58 ps=600.58 $ short L, 0.1 nA/um as the output pair at the bottom of the span
XD12 dp dp vs vdd sky130_fd_pr__pfet_01v8 W=300 L=0.35 nf=1 ad=87 as=87 pd=600.58 ps=600.58
XD13 dp dp vs vdd sky130_fd_pr__pfet_01v8 W=300 L=0.35 nf=1 ad=87 as=87 pd=600.58 ps=600.58
XD14 dp dp vs vdd sky130_fd_pr__pfet_01v8 W=300 L=0.35 nf=1 ad=87 as=87 pd=600.58 ps=600.58
XD15 dp dp vs vdd sky130_fd_pr__pfet_01v8 W=300 L=0.35 nf=1 ad=87 as=87 pd=600.58 ps=600.58
XD16 dp dp vs vdd sky130_fd_pr__pfet_01v8 W=300 L=0.35 nf=1 ad=87 as=87 pd=600.58 ps=600.58
XD17 dp dp vs vdd sky130_fd_pr__pfet_01v8 W=300 L=0.35 nf=1 ad=87 as=87 pd=600.58 ps=600.58
XD18 dp dp vs vdd sky130_fd_pr__pfet_01v8 W=300 L=0.35 nf=1 ad=87 as=87 pd=600.58 ps=600.58
XD19 dp dp vs vdd sky130_fd_pr__pfet_01v8 W=300 L=0.35 nf=1 ad=87 as=87 pd=600.58 ps=600.58
XD110 dp dp vs vdd sky130_fd_pr__pfet_01v8 W=300 L=0.35 nf=1 ad=87 as=87 pd=600.58 ps=600.58
XD111 dp dp vs vdd sky130_fd_pr__pfet_01v8 W=300 L=0.35 nf=1 ad=87 as=87 pd=600.58 ps=600.58
XD112 dp dp vs vdd sky130_fd_pr__pfet_01v8 W=300 L=0.35 nf=1 ad=87 as=87 pd=600.58 ps=600.58
XD113 dp dp vs vdd sky130_fd_pr__pfet_01v8 W=300 L=0.35 nf=1 ad=87 as=87 pd=600.58 ps=600.58
XD114 dp dp vs vdd sky130_fd_pr__pfet_01v8 W=300 L=0.35 nf=1 ad=87 as=87 pd=600.58 ps=600.58
XD115 dp dp vs vdd sky130_fd_pr__pfet_01v8 W=300 L=0.35 nf=1 ad=87 as=87 pd=600.58 ps=600.58
XD116 dp dp vs vdd sky130_fd_pr__pfet_01v8 W=300 L=0.35 nf=1 ad=87 as=87 pd=600.58 ps=600.58
XD117 dp dp vs vdd sky130_fd_pr__pfet_01v8 W=300 L=0.35 nf=1 ad=87 as=87 pd=600.58 ps=600.58
XD118 dp dp vs vdd sky130_fd_pr__pfet_01v8 W=300 L=0.35 nf=1 ad=87 as=87 pd=600.58 ps=600.58
XD119 dp dp vs vdd sky130_fd_pr__pfet_01v8 W=300 L=0.35 nf=1 ad=87 as=87 pd=600.58 ps=600.58
XD120 dp dp vs vdd sky130_fd_pr__pfet_01v8 W=300 L=0.35 nf=1 ad=87 as=87 pd=600.58 ps=600.58
XD121 dp dp vs vdd sky130_fd_pr__pfet_01v8 W=300 L=0.35 nf=1 ad=87 as=87 pd=600.58 ps=600.58
XD122 dp dp vs vdd sky130_fd_pr__pfet_01v8 W=300 L=0.35 nf=1 ad=87 as=87 pd=600.58 ps=600.58
XD123 dp dp vs vdd sky130_fd_pr__pfet_01v8 W=300 L=0.35 nf=1 ad=87 as=87 pd=600.58 ps=600.58
XD124 dp dp vs vdd sky130_fd_pr__pfet_01v8 W=300 L=0.35 nf=1 ad=87 as=87 pd=600.58 ps=600.58
XD125 dp dp vs vdd sky130_fd_pr__pfet_01v8 W=300 L=0.35 nf=1 ad=87 as=87 pd=600.58 ps=600.58
XD126 dp dp vs vdd sky130_fd_pr__pfet_01v8 W=300 L=0.35 nf=1 ad=87 as=87 pd=600.58 ps=600.58
XD127 dp dp vs vdd sky130_fd_pr__pfet_01v8 W=300 L=0.35 nf=1 ad=87 as=87 pd=600.58 ps=600.58
XD128 dp dp vs vdd sky130_fd_pr__pfet_01v8 W=300 L=0.35 nf=1 ad=87 as=87 pd=600.58 ps=600.58
XD129 dp dp vs vdd sky130_fd_pr__pfet_01v8 W=300 L=0.35 nf=1 ad=87 as=87 pd=600.58 ps=600.58
XD130 dp dp vs vdd sky130_fd_pr__pfet_01v8 W=300 L=0.35 nf=1 ad=87 as=87 pd=600.58 ps=600.58
XD131 dp dp vs vdd sky130_fd_pr__pfet_01v8 W=300 L=0.35 nf=1 ad=87 as=87 pd=600.58 ps=600.58
XD132 dp dp vs vdd sky130_fd_pr__pfet_01v8 W=300 L=0.35 nf=1 ad=87 as=87 pd=600.58 ps=600.58
XD133 dp dp vs vdd sky130_fd_pr__pfet_01v8 W=300 L=0.35 nf=1 ad=87 as=87 pd=600.58 ps=600.58
XD134 dp dp vs vdd sky130_fd_pr__pfet_01v8 W=300 L=0.35 nf=1 ad=87 as=87 pd=600.58 ps=600.58
XD135 dp dp vs vdd sky130_fd_pr__pfet_01v8 W=300 L=0.35 nf=1 ad=87 as=87 pd=600.58 ps=600.58
XD136 dp dp vs vdd sky130_fd_pr__pfet_01v8 W=300 L=0.35 nf=1 ad=87 as=87 pd=600.58 ps=600.58
XD137 dp dp vs vdd sky130_fd_pr__pfet_01v8 W=300 L=0.35 nf=1 ad=87 as=87 pd=600.58 ps=600.58
XD138 dp dp vs vdd sky130_fd_pr__pfet_01v8 W=300 L=0.35 nf=1 ad=87 as=87 pd=600.58 ps=600.58
XD139 dp dp vs vdd sky130_fd_pr__pfet_01v8 W=300 L=0.35 nf=1 ad=87 as=87 pd=600.58 ps=600.58
XD140 dp dp vs vdd sky130_fd_pr__pfet_01v8 W=300 L=0.35 nf=1 ad=87 as=87 pd=600.58 ps=600.58
XD141 dp dp vs vdd sky130_fd_pr__pfet_01v8 W=300 L=0.35 nf=1 ad=87 as=87 pd=600.58 ps=600.58
XD142 dp dp vs vdd sky130_fd_pr__pfet_01v8 W=300 L=0.35 nf=1 ad=87 as=87 pd=600.58 ps=600.58
XD143 dp dp vs vdd sky130_fd_pr__pfet_01v8 W=300 L=0.35 nf=1 ad=87 as=87 pd=600.58 ps=600.58
XD144 dp dp vs vdd sky130_fd_pr__pfet_01v8 W=300 L=0.35 nf=1 ad=87 as=87 pd=600.58 ps=600.58
XD145 dp dp vs vdd sky130_fd_pr__pfet_01v8 W=300 L=0.35 nf=1 ad=87 as=87 pd=600.58 ps=600.58
XD146 dp dp vs vdd sky130_fd_pr__pfet_01v8 W=300 L=0.35 nf=1 ad=87 as=87 pd=600.58 ps=600.58
XD147 dp dp vs vdd sky130_fd_pr__pfet_01v8 W=300 L=0.35 nf=1 ad=87 as=87 pd=600.58 ps=600.58
XD148 dp dp vs vdd sky130_fd_pr__pfet_01v8 W=300 L=0.35 nf=1 ad=87 as=87 pd=600.58 ps=600.58
XD149 dp dp vs vdd sky130_fd_pr__pfet_01v8 W=300 L=0.35 nf=1 ad=87 as=87 pd=600.58 ps=600.58
XD150 dp dp vs vdd sky130_fd_pr__pfet_01v8 W=300 L=0.35 nf=1 ad=87 as=87 pd=600.58 ps=600.58
XD151 dp dp vs vdd sky130_fd_pr__pfet_01v8 W=300 L=0.35 nf=1 ad=87 as=87 pd=600.58 ps=600.58
XD152 dp dp vs vdd sky130_fd_pr__pfet_01v8 W=300 L=0.35 nf=1 ad=87 as=87 pd=600.58 ps=600.58
XD153 dp dp vs vdd sky130_fd_pr__pfet_01v8 W=300 L=0.35 nf=1 ad=87 as=87 pd=600.58 ps=600.58
XD154 dp dp vs vdd sky130_fd_pr__pfet_01v8 W=300 L=0.35 nf=1 ad=87 as=87 pd=600.58 ps=600.58
XD155 dp dp vs vdd sky130_fd_pr__pfet_01v8 W=300 L=0.35 nf=1 ad=87 as=87 pd=600.58 ps=600.58
XD156 dp dp vs vdd sky130_fd_pr__pfet_01v8 W=300 L=0.35 nf=1 ad=87 as=87 pd=600.58 ps=600.58
XD157 dp dp vs vdd sky130_fd_pr__pfet_01v8 W=300 L=0.35 nf=1 ad=87 as=87 pd=600.58 ps=600.58
XD158 dp dp vs vdd sky130_fd_pr__pfet_01v8 W=300 L=0.35 nf=1 ad=87 as=87 pd=600.58 ps=600.58
XD159 dp dp vs vdd sky130_fd_pr__pfet_01v8 W=300 L=0.35 nf=1 ad=87 as=87 pd=600.58 ps=600.58
XD160 dp dp vs vdd sky130_fd_pr__pfet_01v8 W=300 L=0.35 nf=1 ad=87 as=87 pd=600.58 ps=600.58
XD161 dp dp vs vdd sky130_fd_pr__pfet_01v8 W=300 L=0.35 nf=1 ad=87 as=87 pd=600.58 ps=600.58
XD162 dp dp vs vdd sky130_fd_pr__pfet_01v8 W=300 L=0.35 nf=1 ad=87 as=87 pd=600.58 ps=600.58
XD163 dp dp vs vdd sky130_fd_pr__pfet_01v8 W=300 L=0.35 nf=1 ad=87 as=87 pd=600.58 ps=600.58
XD164 dp dp vs vdd sky130_fd_pr__pfet_01v8 W=300 L=0.35 nf=1 ad=87 as=87 pd=600.58 ps=600.58
XD21 dn dn vs vdd sky130_fd_pr__pfet_01v8 W=300 L=0.35 nf=1 ad=87 as=87 pd=600.58 ps=600.58
XD22 dn dn vs vdd sky130_fd_pr__pfet_01v8 W=300 L=0.35 nf=1 ad=87 as=87 pd=600.58 ps=600.58
XD23 dn dn vs vdd sky130_fd_pr__pfet_01v8 W=300 L=0.35 nf=1 ad=87 as=87 pd=600.58 ps=600.58
XD24 dn dn vs vdd sky130_fd_pr__pfet_01v8 W=300 L=0.35 nf=1 ad=87 as=87 pd=600.58 ps=600.58
XD25 dn dn vs vdd sky130_fd_pr__pfet_01v8 W=300 L=0.35 nf=1 ad=87 as=87 pd=600.58 ps=600.58
XD26 dn dn vs vdd sky130_fd_pr__pfet_01v8 W=300 L=0.35 nf=1 ad=87 as=87 pd=600.58 ps=600.58
XD27 dn dn vs vdd sky130_fd_pr__pfet_01v8 W=300 L=0.35 nf=1 ad=87 as=87 pd=600.58 ps=600.58
XD28 dn dn vs vdd sky130_fd_pr__pfet_01v8 W=300 L=0.35 nf=1 ad=87 as=87 pd=600.58 ps=600.58
XD29 dn dn vs vdd sky130_fd_pr__pfet_01v8 W=300 L=0.35 nf=1 ad=87 as=87 pd=600.58 ps=600.58
XD210 dn dn vs vdd sky130_fd_pr__pfet_01v8 W=300 L=0.35 nf=1 ad=87 as=87 pd=600.58 ps=600.58
XD211 dn dn vs vdd sky130_fd_pr__pfet_01v8 W=300 L=0.35 nf=1 ad=87 as=87 pd=600.58 ps=600.58
XD212 dn dn vs vdd sky130_fd_pr__pfet_01v8 W=300 L=0.35 nf=1 ad=87 as=87 pd=600.58 ps=600.58
XD213 dn dn vs vdd sky130_fd_pr__pfet_01v8 W=300 L=0.35 nf=1 ad=87 as=87 pd=600.58 ps=600.58
XD214 dn dn vs vdd sky130_fd_pr__pfet_01v8 W=300 L=0.35 nf=1 ad=87 as=87 pd=600.58 ps=600.58
XD215 dn dn vs vdd sky130_fd_pr__pfet_01v8 W=300 L=0.35 nf=1 ad=87 as=87 pd=600.58 ps=600.58
XD216 dn dn vs vdd sky130_fd_pr__pfet_01v8 W=300 L=0.35 nf=1 ad=87 as=87 pd=600.58 ps=600.58
XD217 dn dn vs vdd sky130_fd_pr__pfet_01v8 W=300 L=0.35 nf=1 ad=87 as=87 pd=600.58 ps=600.58
XD218 dn dn vs vdd sky130_fd_pr__pfet_01v8 W=300 L=0.35 nf=1 ad=87 as=87 pd=600.58 ps=600.58
XD219 dn dn vs vdd sky130_fd_pr__pfet_01v8 W=300 L=0.35 nf=1 ad=87 as=87 pd=600.58 ps=600.58
XD220 dn dn vs vdd sky130_fd_pr__pfet_01v8 W=300 L=0.35 nf=1 ad=87 as=87 pd=600.58 ps=600.58
XD221 dn dn vs vdd sky130_fd_pr__pfet_01v8 W=300 L=0.35 nf=1 ad=87 as=87 pd=600.58 ps=600.58
XD222 dn dn vs vdd sky130_fd_pr__pfet_01v8 W=300 L=0.35 nf=1 ad=87 as=87 pd=600.58 ps=600.58
XD223 dn dn vs vdd sky130_fd_pr__pfet_01v8 W=300 L=0.35 nf=1 ad=87 as=87 pd=600.58 ps=600.58
XD224 dn dn vs vdd sky130_fd_pr__pfet_01v8 W=300 L=0.35 nf=1 ad=87 as=87 pd=600.58 ps=600.58
XD225 dn dn vs vdd sky130_fd_pr__pfet_01v8 W=300 L=0.35 nf=1 ad=87 as=87 pd=600.58 ps=600.58
XD226 dn dn vs vdd sky130_fd_pr__pfet_01v8 W=300 L=0.35 nf=1 ad=87 as=87 pd=600.58 ps=600.58
XD227 dn dn vs vdd sky130_fd_pr__pfet_01v8 W=300 L=0.35 nf=1 ad=87 as=87 pd=600.58 ps=600.58
XD228 dn dn vs vdd sky130_fd_pr__pfet_01v8 W=300 L=0.35 nf=1 ad=87 as=87 pd=600.58 ps=600.58
XD229 dn dn vs vdd sky130_fd_pr__pfet_01v8 W=300 L=0.35 nf=1 ad=87 as=87 pd=600.58 ps=600.58
XD230 dn dn vs vdd sky130_fd_pr__pfet_01v8 W=300 L=0.35 nf=1 ad=87 as=87 pd=600.58 ps=600.58
XD231 dn dn vs vdd sky130_fd_pr__pfet_01v8 W=300 L=0.35 nf=1 ad=87 as=87 pd=600.58 ps=600.58
XD232 dn dn vs vdd sky130_fd_pr__pfet_01v8 W=300 L=0.35 nf=1 ad=87 as=87 pd=600.58 ps=600.58
XD233 dn dn vs vdd sky130_fd_pr__pfet_01v8 W=300 L=0.35 nf=1 ad=87 as=87 pd=600.58 ps=600.58
XD234 dn dn vs vdd sky130_fd_pr__pfet_01v8 W=300 L=0.35 nf=1 ad=87 as=87 pd=600.58 ps=600.58
XD235 dn dn vs vdd sky130_fd_pr__pfet_01v8 W=300 L=0.35 nf=1 ad=87 as=87 pd=600.58 ps=600.58
XD236 dn dn vs vdd sky130_fd_pr__pfet_01v8 W=300 L=0.35 nf=1 ad=87 as=87 pd=600.58 ps=600.58
XD237 dn dn vs vdd sky130_fd_pr__pfet_01v8 W=300 L=0.35 nf=1 ad=87 as=87 pd=600.58 ps=600.58
XD238 dn dn vs vdd sky130_fd_pr__pfet_01v8 W=300 L=0.35 nf=1 ad=87 as=87 pd=600.58 ps=600.58
XD239 dn dn vs vdd sky130_fd_pr__pfet_01v8 W=300 L=0.35 nf=1 ad=87 as=87 pd=600.58 ps=600.58
XD240 dn dn vs vdd sky130_fd_pr__pfet_01v8 W=300 L=0.35 nf=1 ad=87 as=87 pd=600.58 ps=600.58
XD241 dn dn vs vdd sky130_fd_pr__pfet_01v8 W=300 L=0.35 nf=1 ad=87 as=87 pd=600.58 ps=600.58
XD242 dn dn vs vdd sky130_fd_pr__pfet_01v8 W=300 L=0.35 nf=1 ad=87 as=87 pd=600.58 ps=600.58
XD243 dn dn vs vdd sky130_fd_pr__pfet_01v8 W=300 L=0.35 nf=1 ad=87 as=87 pd=600.58 ps=600.58
XD244 dn dn vs vdd sky130_fd_pr__pfet_01v8 W=300 L=0.35 nf=1 ad=87 as=87 pd=600.58 ps=600.58
XD245 dn dn vs vdd sky130_fd_pr__pfet_01v8 W=300 L=0.35 nf=1 ad=87 as=87 pd=600.58 ps=600.58
XD246 dn dn vs vdd sky130_fd_pr__pfet_01v8 W=300 L=0.35 nf=1 ad=87 as=87 pd=600.58 ps=600.58
XD247 dn dn vs vdd sky130_fd_pr__pfet_01v8 W=300 L=0.35 nf=1 ad=87 as=87 pd=600.58 ps=600.58
XD248 dn dn vs vdd sky130_fd_pr__pfet_01v8 W=300 L=0.35 nf=1 ad=87 as=87 pd=600.58 ps=600.58
XD249 dn dn vs vdd sky130_fd_pr__pfet_01v8 W=300 L=0.35 nf=1 ad=87 as=87 pd=600.58 ps=600.58
XD250 dn dn vs vdd sky130_fd_pr__pfet_01v8 W=300 L=0.35 nf=1 ad=87 as=87 pd=600.58 ps=600.58
XD251 dn dn vs vdd sky130_fd_pr__pfet_01v8 W=300 L=0.35 nf=1 ad=87 as=87 pd=600.58 ps=600.58
XD252 dn dn vs vdd sky130_fd_pr__pfet_01v8 W=300 L=0.35 nf=1 ad=87 as=87 pd=600.58 ps=600.58
XD253 dn dn vs vdd sky130_fd_pr__pfet_01v8 W=300 L=0.35 nf=1 ad=87 as=87 pd=600.58 ps=600.58
XD254 dn dn vs vdd sky130_fd_pr__pfet_01v8 W=300 L=0.35 nf=1 ad=87 as=87 pd=600.58 ps=600.58
XD255 dn dn vs vdd sky130_fd_pr__pfet_01v8 W=300 L=0.35 nf=1 ad=87 as=87 pd=600.58 ps=600.58
XD256 dn dn vs vdd sky130_fd_pr__pfet_01v8 W=300 L=0.35 nf=1 ad=87 as=87 pd=600.58 ps=600.58
XD257 dn dn vs vdd sky130_fd_pr__pfet_01v8 W=300 L=0.35 nf=1 ad=87 as=87 pd=600.58 ps=600.58
XD258 dn dn vs vdd sky130_fd_pr__pfet_01v8 W=300 L=0.35 nf=1 ad=87 as=87 pd=600.58 ps=600.58
XD259 dn dn vs vdd sky130_fd_pr__pfet_01v8 W=300 L=0.35 nf=1 ad=87 as=87 pd=600.58 ps=600.58
XD260 dn dn vs vdd sky130_fd_pr__pfet_01v8 W=300 L=0.35 nf=1 ad=87 as=87 pd=600.58 ps=600.58
XD261 dn dn vs vdd sky130_fd_pr__pfet_01v8 W=300 L=0.35 nf=1 ad=87 as=87 pd=600.58 ps=600.58
XD262 dn dn vs vdd sky130_fd_pr__pfet_01v8 W=300 L=0.35 nf=1 ad=87 as=87 pd=600.58 ps=600.58
XD263 dn dn vs vdd sky130_fd_pr__pfet_01v8 W=300 L=0.35 nf=1 ad=87 as=87 pd=600.58 ps=600.58
XD264 dn dn vs vdd sky130_fd_pr__pfet_01v8 W=300 L=0.35 nf=1 ad=87 as=87 pd=600.58 ps=600.58
XRV vdd vs vss sky130_fd_pr__res_high_po w=0.35 l=92 $ 92 kOhm at 4 uA, 0.37 V

* output pair, 4 I_exp a side
XOP1 op dp com vdd sky130_fd_pr__pfet_01v8 W=300 L=0.35 nf=1 ad=87 as=87 pd=600.58 ps=600.58 $ short L lowers VT
XOP2 op dp com vdd sky130_fd_pr__pfet_01v8 W=300 L=0.35 nf=1 ad=87 as=87 pd=600.58 ps=600.58
XOP3 op dp com vdd sky130_fd_pr__pfet_01v8 W=300 L=0.35 nf=1 ad=87 as=87 pd=600.58 ps=600.58
XOP4 op dp com vdd sky130_fd_pr__pfet_01v8 W=300 L=0.35 nf=1 ad=87 as=87 pd=600.58 ps=600.58
XOP5 op dp com vdd sky130_fd_pr__pfet_01v8 W=300 L=0.35 nf=1 ad=87 as=87 pd=600.58 ps=600.58
XOP6 op dp com vdd sky130_fd_pr__pfet_01v8 W=300 L=0.35 nf=1 ad=87 as=87 pd=600.58 ps=600.58
XOP7 op dp com vdd sky130_fd_pr__pfet_01v8 W=300 L=0.35 nf=1 ad=87 as=87 pd=600.58 ps=600.58
XOP8 op dp com vdd sky130_fd_pr__pfet_01v8 W=300 L=0.35 nf=1 ad=87 as=87 pd=600.58 ps=600.58
XOP9 op dp com vdd sky130_fd_pr__pfet_01v8 W=300 L=0.35 nf=1 ad=87 as=87 pd=600.58 ps=600.58
XOP10 op dp com vdd sky130_fd_pr__pfet_01v8 W=300 L=0.35 nf=1 ad=87 as=87 pd=600.58 ps=600.58
XOP11 op dp com vdd sky130_fd_pr__pfet_01v8 W=300 L=0.35 nf=1 ad=87 as=87 pd=600.58 ps=600.58
XOP12 op dp com vdd sky130_fd_pr__pfet_01v8 W=300 L=0.35 nf=1 ad=87 as=87 pd=600.58 ps=600.58
XOP13 op dp com vdd sky130_fd_pr__pfet_01v8 W=300 L=0.35 nf=1 ad=87 as=87 pd=600.58 ps=600.58
XOP14 op dp com vdd sky130_fd_pr__pfet_01v8 W=300 L=0.35 nf=1 ad=87 as=87 pd=600.58 ps=600.58
XOP15 op dp com vdd sky130_fd_pr__pfet_01v8 W=300 L=0.35 nf=1 ad=87 as=87 pd=600.58 ps=600.58
XOP16 op dp com vdd sky130_fd_pr__pfet_01v8 W=300 L=0.35 nf=1 ad=87 as=87 pd=600.58 ps=600.58
XON1 on dn com vdd sky130_fd_pr__pfet_01v8 W=300 L=0.35 nf=1 ad=87 as=87 pd=600.58 ps=600.58
XON2 on dn com vdd sky130_fd_pr__pfet_01v8 W=300 L=0.35 nf=1 ad=87 as=87 pd=600.58 ps=600.58
XON3 on dn com vdd sky130_fd_pr__pfet_01v8 W=300 L=0.35 nf=1 ad=87 as=87 pd=600.58 ps=600.58
XON4 on dn com vdd sky130_fd_pr__pfet_01v8 W=300 L=0.35 nf=1 ad=87 as=87 pd=600.58 ps=600.58
XON5 on dn com vdd sky130_fd_pr__pfet_01v8 W=300 L=0.35 nf=1 ad=87 as=87 pd=600.58 ps=600.58
XON6 on dn com vdd sky130_fd_pr__pfet_01v8 W=300 L=0.35 nf=1 ad=87 as=87 pd=600.58 ps=600.58
XON7 on dn com vdd sky130_fd_pr__pfet_01v8 W=300 L=0.35 nf=1 ad=87 as=87 pd=600.58 ps=600.58
XON8 on dn com vdd sky130_fd_pr__pfet_01v8 W=300 L=0.35 nf=1 ad=87 as=87 pd=600.58 ps=600.58
XON9 on dn com vdd sky130_fd_pr__pfet_01v8 W=300 L=0.35 nf=1 ad=87 as=87 pd=600.58 ps=600.58
XON10 on dn com vdd sky130_fd_pr__pfet_01v8 W=300 L=0.35 nf=1 ad=87 as=87 pd=600.58 ps=600.58
XON11 on dn com vdd sky130_fd_pr__pfet_01v8 W=300 L=0.35 nf=1 ad=87 as=87 pd=600.58 ps=600.58
XON12 on dn com vdd sky130_fd_pr__pfet_01v8 W=300 L=0.35 nf=1 ad=87 as=87 pd=600.58 ps=600.58
XON13 on dn com vdd sky130_fd_pr__pfet_01v8 W=300 L=0.35 nf=1 ad=87 as=87 pd=600.58 ps=600.58
XON14 on dn com vdd sky130_fd_pr__pfet_01v8 W=300 L=0.35 nf=1 ad=87 as=87 pd=600.58 ps=600.58
XON15 on dn com vdd sky130_fd_pr__pfet_01v8 W=300 L=0.35 nf=1 ad=87 as=87 pd=600.58 ps=600.58
XON16 on dn com vdd sky130_fd_pr__pfet_01v8 W=300 L=0.35 nf=1 ad=87 as=87 pd=600.58 ps=600.58

* cascodes, gates on vss
* They hold the output pair's VSD, whose short-channel output conductance compressed the gain at the top.
* Their own VSG sets the pair's drains, which leaves both devices saturated over the span.
XCP outp vss op op sky130_fd_pr__pfet_01v8 W=300 L=0.5 nf=1 ad=87.0 as=87.0 pd=600.58 ps=600.58 $ own n-well at the source drops the body effect
XCN outn vss on on sky130_fd_pr__pfet_01v8 W=300 L=0.5 nf=1 ad=87.0 as=87.0 pd=600.58 ps=600.58

* output tail, 8 I_exp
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
XE13 com vgexp vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XE14 com vgexp vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XE15 com vgexp vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XE16 com vgexp vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XE17 com vgexp vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XE18 com vgexp vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XE19 com vgexp vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XE20 com vgexp vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XE21 com vgexp vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XE22 com vgexp vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XE23 com vgexp vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XE24 com vgexp vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* interstage loads
XRP outp cm vss sky130_fd_pr__res_high_po w=0.35 l=300 $ R_int 300 kOhm
XRN outn cm vss sky130_fd_pr__res_high_po w=0.35 l=300

* output sinks, ten units a side
* The loads' centre tap drives a diode unit that masters the sinks, so the sinks take 10/21 of the tail a side
* and the loads carry signal only. The output common mode is one lvt VGS whatever the gain.
* Cascodes with their gates on cm hold the sinks' VDS, because the sinks' output conductance grows with the
* tail and shunted the loads by up to 20% at the top.
XKM km cm vss vss sky130_fd_pr__nfet_01v8_lvt W=40 L=4 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ lvt keeps cm at 0.23 to 0.43 V, where gain2's PMOS tails keep their VSD
XKCM cm cm km vss sky130_fd_pr__nfet_01v8_lvt W=400 L=1 nf=1 ad=116.0 as=116.0 pd=800.58 ps=800.58 $ 40 times the sinks' W/L sits 0.12 V lower, which is the sinks' VDS
XKCP1 outp cm kp vss sky130_fd_pr__nfet_01v8_lvt W=400 L=1 nf=1 ad=116.0 as=116.0 pd=800.58 ps=800.58
XKCP2 outp cm kp vss sky130_fd_pr__nfet_01v8_lvt W=400 L=1 nf=1 ad=116.0 as=116.0 pd=800.58 ps=800.58
XKCP3 outp cm kp vss sky130_fd_pr__nfet_01v8_lvt W=400 L=1 nf=1 ad=116.0 as=116.0 pd=800.58 ps=800.58
XKCP4 outp cm kp vss sky130_fd_pr__nfet_01v8_lvt W=400 L=1 nf=1 ad=116.0 as=116.0 pd=800.58 ps=800.58
XKCP5 outp cm kp vss sky130_fd_pr__nfet_01v8_lvt W=400 L=1 nf=1 ad=116.0 as=116.0 pd=800.58 ps=800.58
XKCP6 outp cm kp vss sky130_fd_pr__nfet_01v8_lvt W=400 L=1 nf=1 ad=116.0 as=116.0 pd=800.58 ps=800.58
XKCP7 outp cm kp vss sky130_fd_pr__nfet_01v8_lvt W=400 L=1 nf=1 ad=116.0 as=116.0 pd=800.58 ps=800.58
XKCP8 outp cm kp vss sky130_fd_pr__nfet_01v8_lvt W=400 L=1 nf=1 ad=116.0 as=116.0 pd=800.58 ps=800.58
XKCP9 outp cm kp vss sky130_fd_pr__nfet_01v8_lvt W=400 L=1 nf=1 ad=116.0 as=116.0 pd=800.58 ps=800.58
XKCP10 outp cm kp vss sky130_fd_pr__nfet_01v8_lvt W=400 L=1 nf=1 ad=116.0 as=116.0 pd=800.58 ps=800.58
XKCN1 outn cm kn vss sky130_fd_pr__nfet_01v8_lvt W=400 L=1 nf=1 ad=116.0 as=116.0 pd=800.58 ps=800.58
XKCN2 outn cm kn vss sky130_fd_pr__nfet_01v8_lvt W=400 L=1 nf=1 ad=116.0 as=116.0 pd=800.58 ps=800.58
XKCN3 outn cm kn vss sky130_fd_pr__nfet_01v8_lvt W=400 L=1 nf=1 ad=116.0 as=116.0 pd=800.58 ps=800.58
XKCN4 outn cm kn vss sky130_fd_pr__nfet_01v8_lvt W=400 L=1 nf=1 ad=116.0 as=116.0 pd=800.58 ps=800.58
XKCN5 outn cm kn vss sky130_fd_pr__nfet_01v8_lvt W=400 L=1 nf=1 ad=116.0 as=116.0 pd=800.58 ps=800.58
XKCN6 outn cm kn vss sky130_fd_pr__nfet_01v8_lvt W=400 L=1 nf=1 ad=116.0 as=116.0 pd=800.58 ps=800.58
XKCN7 outn cm kn vss sky130_fd_pr__nfet_01v8_lvt W=400 L=1 nf=1 ad=116.0 as=116.0 pd=800.58 ps=800.58
XKCN8 outn cm kn vss sky130_fd_pr__nfet_01v8_lvt W=400 L=1 nf=1 ad=116.0 as=116.0 pd=800.58 ps=800.58
XKCN9 outn cm kn vss sky130_fd_pr__nfet_01v8_lvt W=400 L=1 nf=1 ad=116.0 as=116.0 pd=800.58 ps=800.58
XKCN10 outn cm kn vss sky130_fd_pr__nfet_01v8_lvt W=400 L=1 nf=1 ad=116.0 as=116.0 pd=800.58 ps=800.58
XKP1 kp cm vss vss sky130_fd_pr__nfet_01v8_lvt W=40 L=4 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 1600 um2 a side for flicker
XKP2 kp cm vss vss sky130_fd_pr__nfet_01v8_lvt W=40 L=4 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XKP3 kp cm vss vss sky130_fd_pr__nfet_01v8_lvt W=40 L=4 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XKP4 kp cm vss vss sky130_fd_pr__nfet_01v8_lvt W=40 L=4 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XKP5 kp cm vss vss sky130_fd_pr__nfet_01v8_lvt W=40 L=4 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XKP6 kp cm vss vss sky130_fd_pr__nfet_01v8_lvt W=40 L=4 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XKP7 kp cm vss vss sky130_fd_pr__nfet_01v8_lvt W=40 L=4 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XKP8 kp cm vss vss sky130_fd_pr__nfet_01v8_lvt W=40 L=4 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XKP9 kp cm vss vss sky130_fd_pr__nfet_01v8_lvt W=40 L=4 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XKP10 kp cm vss vss sky130_fd_pr__nfet_01v8_lvt W=40 L=4 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XKN1 kn cm vss vss sky130_fd_pr__nfet_01v8_lvt W=40 L=4 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XKN2 kn cm vss vss sky130_fd_pr__nfet_01v8_lvt W=40 L=4 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XKN3 kn cm vss vss sky130_fd_pr__nfet_01v8_lvt W=40 L=4 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XKN4 kn cm vss vss sky130_fd_pr__nfet_01v8_lvt W=40 L=4 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XKN5 kn cm vss vss sky130_fd_pr__nfet_01v8_lvt W=40 L=4 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XKN6 kn cm vss vss sky130_fd_pr__nfet_01v8_lvt W=40 L=4 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XKN7 kn cm vss vss sky130_fd_pr__nfet_01v8_lvt W=40 L=4 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XKN8 kn cm vss vss sky130_fd_pr__nfet_01v8_lvt W=40 L=4 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XKN9 kn cm vss vss sky130_fd_pr__nfet_01v8_lvt W=40 L=4 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XKN10 kn cm vss vss sky130_fd_pr__nfet_01v8_lvt W=40 L=4 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58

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
Cw_km km vss 2f
Cw_kp kp vss 5f
Cw_kn kn vss 5f
.ends rajvga_gain1
