* rajvga input-referred noise at the top of the span
.include rajvga.spice
.include benches/pins.spice

* differential source, 1 kOhm a side
Vcm cm 0 0.75
Vin inp_s cm DC 0 AC 1
XRinp inp_s inp 0 sky130_fd_pr__res_high_po w=0.69 l=1.0
XRinn cm inn 0 sky130_fd_pr__res_high_po w=0.69 l=1.0
Vvc vc_s 0 {vcref+0.2}

X1 vdd 0 inp inn outp outn vc vcref ibias ic tm tpad rajvga

.control
noise v(outp,outn) vin dec 20 100 10k
setplot noise2
let noise = sqrt(inoise_total^2) * 1e6
echo "noise_uvrms = $&noise"
.endc
.end
