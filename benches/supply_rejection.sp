* rajvga supply feed-through referred to the input, top of the span
.include rajvga.spice
.include benches/pins.spice

* quiet input at its common mode, 1 kOhm a side
Vcm cm 0 0.75
Vinp inp_s cm DC 0 AC 0
Vinn inn_s cm DC 0 AC 0
XRinp inp_s inp 0 sky130_fd_pr__res_high_po w=0.69 l=1.0
XRinn inn_s inn 0 sky130_fd_pr__res_high_po w=0.69 l=1.0
Vvc vc_s 0 {vcref+0.2}

X1 vdd 0 inp inn outp outn vc vcref ibias ic tm tpad rajvga

.control
* differential gain
alter vinp acmag = 0.5
alter vinn acmag = 0.5
alter vinn acphase = 180
ac dec 10 100 10k
let gain = mag(v(outp) - v(outn))
set gainplot = $curplot

* 1 V on the supply, input quiet
alter vinp acmag = 0
alter vinn acmag = 0
alter vdd acmag = 1
ac dec 10 100 10k
let feed = mag(v(outp) - v(outn))
let psr = db(feed / {$gainplot}.gain)
let psr_db = vecmax(psr)
meas ac psr_100_db find psr at=100
meas ac psr_1k_db find psr at=1k
meas ac psr_10k_db find psr at=10k
echo "psr_db = $&psr_db"
echo "psr_100_db = $&psr_100_db"
echo "psr_1k_db = $&psr_1k_db"
echo "psr_10k_db = $&psr_10k_db"
.endc
.end
