* rajvga converter law over the control span
.include benches/pins.spice

* leaves wired as in rajvga.spice, with probes on the master, both summing nodes and the control current
Xbias vdd 0 ibias ic ia ib ivc ivi iref1 iref2 vgexp vgcd ilimhi ilimlo isv1 isv2 rajvga_bias
Xvi vdd 0 vc vcref ii ivi ilimhi ilimlo rajvga_vi
Vprobe_ii ii ia 0
Xcore vdd 0 ia ib ivc sab_core scd_core rajvga_core
Xexpmir vdd 0 sab scd iexp dexp vgexp vgexp vgcd vgcd rajvga_expmir
Vprobe_exp iexp sab 0
Vprobe_sab sab sab_core 0
Vprobe_scd scd scd_core 0
* The gain cells and their servos draw no DC current from vgexp and leave I_exp as it is, so this DC bench
* leaves them out, which runs it six times faster. The load holds the test mux's inputs.
Xload vdd 0 outp_i outn_i senp senn rajvga_load
Xtmux vdd 0 tm vgexp dexp outp_i outn_i outp outn tpad vcg vcg rajvga_tmux

* control, swept below
Vvc vc_s 0 {vcref}

* Every point of the sweep ends in gmin stepping, so direct Newton is cut short and skipped before it. The
* points converge to the same tolerances.
.options itl2=10 noopiter klu

.control
set wr_singlescale
let vref = @vvcref[dc]

* the span at I_C = 1.0 uA, 21 steps of 20 mV
let vlow = vref - 0.2
let vhigh = vref + 0.2
dc vvc $&vlow $&vhigh 0.02
let x = v(vc_s) - vref
let master = i(vprobe_exp)
let difference = i(vprobe_sab) - i(vprobe_scd)
let level = v(sab) - v(scd)
wrdata conv.txt x master difference level
let control = i(vprobe_ii)
let g = i(vprobe_scd) / 2
let icpin = x * 0 + @iic[dc]
wrdata conv_curve.txt x control g master icpin

* the span at I_C = 0.6 uA, 21 steps of 12 mV
alter iic dc = 0.6u
let vlow = vref - 0.12
let vhigh = vref + 0.12
dc vvc $&vlow $&vhigh 0.012
let x = v(vc_s) - vref
let master = i(vprobe_exp)
let difference = i(vprobe_sab) - i(vprobe_scd)
let level = v(sab) - v(scd)
wrdata conv06.txt x master difference level
let control = i(vprobe_ii)
let g = i(vprobe_scd) / 2
let icpin = x * 0 + @iic[dc]
wrdata conv06_curve.txt x control g master icpin
.endc
.end
