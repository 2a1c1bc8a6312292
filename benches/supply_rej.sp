* rajvga supply feed-through at the top of the span
.include rajvga.spice
.include benches/pins.spice

* differential drive, 1 kOhm a side
Vcm cm 0 0.75
Vinp inp_s cm DC 0 AC 0.5
Vinn inn_s cm DC 0 AC -0.5
XRinp inp_s inp 0 sky130_fd_pr__res_high_po w=0.69 l=1.0
XRinn inn_s inn 0 sky130_fd_pr__res_high_po w=0.69 l=1.0
Vvc vc_s 0 {vcref+0.2}

X1 vdd 0 inp inn outp outn vc vcref ibias ic tm tpad rajvga

.options klu

.control
* differential gain, 100 Hz to 10 kHz
ac dec 10 100 10k
let gain = mag(v(outp) - v(outn))
set gainplot = $curplot

* 1 V on vdd with the input quiet
alter @vinp[acmag] = 0
alter @vinn[acmag] = 0
alter @vdd[acmag] = 1
ac dec 10 100 10k
let feed = db(mag(v(outp) - v(outn)) / {$gainplot}.gain)
let worst = vecmax(feed)
echo "supply_feedthrough_db = $&worst"

* ripple on the copies' gate line
let line = db(mag(v(vdd) - v(x1.vgexp)))
meas ac line_100_db find line at=100
meas ac line_1k_db find line at=1k
meas ac line_10k_db find line at=10k
.endc
.end
