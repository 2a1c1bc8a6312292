* rajvga output load
.subckt rajvga_load vdd vss outp outn

* output loads
XRP outp cm vss sky130_fd_pr__res_high_po w=0.35 l=450 $ R_out 450 kOhm
XRN outn cm vss sky130_fd_pr__res_high_po w=0.35 l=450

* common-mode divider
XRT vdd cm vss sky130_fd_pr__res_high_po w=0.35 l=225 $ 0.75 VDD open, 170 kOhm source
XRB cm vss vss sky130_fd_pr__res_high_po w=0.35 l=675

* estimated wire
Cw_cm cm vss 10f
.ends rajvga_load
