* rajvga output load
.subckt rajvga_load vdd vss outp outn

* output loads
XRP outp cm vss sky130_fd_pr__res_high_po w=0.35 l=640 $ R_out 640 kOhm
XRN outn cm vss sky130_fd_pr__res_high_po w=0.35 l=640

* common-mode divider
XRT vdd cm vss sky130_fd_pr__res_high_po w=0.35 l=1000 $ 0.5 VDD, 500 kOhm source
XRB cm vss vss sky130_fd_pr__res_high_po w=0.35 l=1000

* estimated wire
Cw_cm cm vss 10f
.ends rajvga_load
