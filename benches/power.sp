* rajvga supply power at the top of the span
.include rajvga.spice
.include benches/pins.spice

* quiet input at its common mode, 1 kOhm a side
Vcm cm 0 0.75
XRinp cm inp 0 sky130_fd_pr__res_high_po w=0.69 l=1.0
XRinn cm inn 0 sky130_fd_pr__res_high_po w=0.69 l=1.0
Vvc vc_s 0 {vcref+0.2}

X1 vdd 0 inp inn outp outn vc vcref ibias ic tm tpad rajvga

.options klu

.control
* Vdd also feeds the ibias and ic pin sources, so its current is the whole draw
tran 10u 2m
meas tran supply_current AVG i(vdd) from=1m to=2m
let power = -supply_current * @vdd[dc] * 1e6
echo "power_uw = $&power"
.endc
.end
