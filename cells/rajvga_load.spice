* rajvga output load
.subckt rajvga_load vdd vss outp outn senp senn

* output loads, tapped at the middle for the DC servo
XRP outp senp vss sky130_fd_pr__res_high_po w=0.35 l=320 $ R_out 640 kOhm in two halves
XRPT senp cm vss sky130_fd_pr__res_high_po w=0.35 l=320
XRN outn senn vss sky130_fd_pr__res_high_po w=0.35 l=320
XRNT senn cm vss sky130_fd_pr__res_high_po w=0.35 l=320

* common-mode divider
XRT vdd cm vss sky130_fd_pr__res_high_po w=0.35 l=1000 $ 0.5 VDD, 500 kOhm source
XRB cm vss vss sky130_fd_pr__res_high_po w=0.35 l=1000

* estimated wire
Cw_cm cm vss 10f
Cw_senp senp vss 5f
Cw_senn senn vss 5f
.ends rajvga_load
