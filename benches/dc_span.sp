* rajvga output DC over the control span, quiet input
.include rajvga.spice
.include benches/pins.spice

* quiet input at its common mode, 1 kOhm a side
Vcm cm 0 0.75
XRinp cm inp 0 sky130_fd_pr__res_high_po w=0.69 l=1.0
XRinn cm inn 0 sky130_fd_pr__res_high_po w=0.69 l=1.0
Vvc vc_s 0 {vcref}

X1 vdd 0 inp inn outp outn vc vcref ibias ic tm tpad rajvga

* Every operating point ends in gmin stepping, so direct Newton is skipped before it. The points converge
* to the same tolerances.
.options itl2=10 noopiter klu

.control
let vref = @vvcref[dc]
let low = vref - 0.2
let high = vref + 0.2

* sweep the span in 20 mV steps
dc vvc $&low $&high 0.02
let out_mv = (v(outp) - v(outn)) * 1000
let last = length(out_mv) - 1
let dc_change_mv = vecmax(out_mv) - vecmin(out_mv)
let dc_top_mv = out_mv[last]
let dc_bottom_mv = out_mv[0]
echo "dc_change_mv = $&dc_change_mv"
echo "dc_top_mv = $&dc_top_mv"
echo "dc_bottom_mv = $&dc_bottom_mv"

* output common mode over the span, for the pin table
let out_cm = (v(outp) + v(outn)) / 2
let out_cm_min_v = vecmin(out_cm)
let out_cm_max_v = vecmax(out_cm)
echo "out_cm_min_v = $&out_cm_min_v"
echo "out_cm_max_v = $&out_cm_max_v"
.endc
.end
