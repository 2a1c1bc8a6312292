* rajvga test pad against the I_exp master
.include benches/pins.spice
.param tmpin = 1.8

* leaves wired as in rajvga.spice, with probes on the master and both summing nodes
Xbias vdd 0 ibias ic ia ib ivc ivi iref1 iref2 vgexp vgcd ilimhi ilimlo isv1 isv2 rajvga_bias
Xvi vdd 0 vc vcref ia ivi ilimhi ilimlo rajvga_vi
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
let vlow = vref - 0.2
let vhigh = vref + 0.2

* sweep the span with the tester at 0, 0.5 and 1.0 V through 1 kOhm
dc vvc $&vlow $&vhigh 0.02 vtpad 0 1.0 0.5
let x = v(vc_s) - vref
let level = v(tpad_s)
let master = i(vprobe_exp)
let pad = i(vtpad)
let difference = i(vprobe_sab) - i(vprobe_scd)
let gate = v(vcg)
let supply = v(vdd)
let summing = v(sab)
wrdata pad.txt x level master pad difference gate supply summing
.endc
.end
