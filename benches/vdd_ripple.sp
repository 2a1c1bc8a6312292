* rajvga gain modulation by supply ripple
.include rajvga.spice
.include benches/pins.spice

* control point, vc - vcref (top of the span unless --at sets it)
.param vcpoint = 0.2

* differential 1 kHz source, 1 kOhm a side, amplitude set from the AC gain
Vcm cm 0 0.75
Vinp inp_s cm DC 0 AC 0.5 SIN(0 1m 1k)
Vinn inn_s cm DC 0 AC -0.5 SIN(0 -1m 1k)
XRinp inp_s inp 0 sky130_fd_pr__res_high_po w=0.69 l=1.0
XRinn inn_s inn 0 sky130_fd_pr__res_high_po w=0.69 l=1.0
Vvc vc_s 0 {vcref+vcpoint}

X1 vdd 0 inp inn outp outn vc vcref ibias ic tm tpad rajvga

.options klu

.control
set wr_singlescale
let rail = @vdd[dc]
set rail_v = $&rail

* input for 200 mVpp differential out at the control point
ac lin 1 1k 1k
let gain = mag(v(outp) - v(outn))
let amplitude = 0.05 / gain
alter @vinp[sin] = [ 0 $&amplitude 1k ]
let amplitude = -amplitude
alter @vinn[sin] = [ 0 $&amplitude 1k ]

* 10 mV at 100 Hz on vdd, two ripple periods after 10 ms
alter @vdd[sin] = [ $rail_v 10m 100 ]
tran 4u 30m 10m
linearize v(outp) v(outn)
let out = v(outp) - v(outn)
wrdata ripple_100.txt out

* 10 mV at 10 kHz on vdd, two tone periods after 10 ms
alter @vdd[sin] = [ $rail_v 10m 10k ]
tran 1u 12m 10m
linearize v(outp) v(outn)
let out = v(outp) - v(outn)
wrdata ripple_10k.txt out
.endc
.end
