* rajvga THD at the top of the span
.include rajvga.spice
.include benches/pins.spice
.param vos = 0
.param incm = 0.75

* differential 1 kHz source, 1 kOhm a side, amplitude set from the AC gain
Vcm cm 0 {incm}
Vinp inp_s cm DC {vos/2} AC 0.5 SIN({vos/2} 1m 1k)
Vinn inn_s cm DC {-vos/2} AC -0.5 SIN({-vos/2} -1m 1k)
XRinp inp_s inp 0 sky130_fd_pr__res_high_po w=0.69 l=1.0
XRinn inn_s inn 0 sky130_fd_pr__res_high_po w=0.69 l=1.0
Vvc vc_s 0 {vcref+0.2}

X1 vdd 0 inp inn outp outn vc vcref ibias ic tm tpad rajvga

* Both operating points (AC, then the transient) end in gmin stepping, so direct Newton is skipped before it.
* The points converge to the same tolerances.
.options itl2=10 noopiter klu

.control
set wr_singlescale

* input for 200 mVpp differential out
ac lin 1 1k 1k
let gain = mag(v(outp) - v(outn))
let amplitude = 0.05 / gain
let offset = @vinp[dc]
alter @vinp[sin] = [ $&offset $&amplitude 1k ]
let offset = @vinn[dc]
let amplitude = -amplitude
alter @vinn[sin] = [ $&offset $&amplitude 1k ]

* five periods after 10 ms of settling
tran 2u 15m 10m
linearize v(outp) v(outn)
let out = v(outp) - v(outn)
wrdata thd.txt out
.endc
.end
