* rajvga I_exp after steps of ic, for ringing of the mirror loops

* control at the middle of the span, quiet input at its common mode, ic stepping to 0.6 uA
.include benches/pins.spice
.param icstep = 0.6u
Vvc vc_s 0 {vcref}
Vcm cm 0 0.75
XRinp cm inp 0 sky130_fd_pr__res_high_po w=0.69 l=1.0
XRinn cm inn 0 sky130_fd_pr__res_high_po w=0.69 l=1.0

* leaves wired as in rajvga.spice, with a probe on the master
Xbias vdd 0 ibias ic ia ib ivc ivi iref1 iref2 vgexp vgcd ilimhi ilimlo isv1 isv2 rajvga_bias
Xvi vdd 0 vc vcref ia ivi ilimhi ilimlo rajvga_vi
Xcore vdd 0 ia ib ivc sab scd rajvga_core
Xexpmir vdd 0 sab scd iexp dexp vgexp vgexp vgcd vgcd rajvga_expmir
Vprobe_exp iexp sab 0
Xgain1 vdd 0 inp inn mid_p mid_n vgexp iref1 ofs1_p ofs1_n rajvga_gain1
Xgain2 vdd 0 mid_p mid_n outp_i outn_i vgexp iref2 ofs2_p ofs2_n rajvga_gain2
Xload vdd 0 outp_i outn_i senp senn rajvga_load
Xservo1 vdd 0 mid_p mid_n isv1 ofs1_p ofs1_n rajvga_servo1
Xservo2 vdd 0 senp senn isv2 ofs2_p ofs2_n rajvga_servo2
Xtmux vdd 0 tm vgexp dexp outp_i outn_i outp outn tpad vcg vcg rajvga_tmux

.options klu

.control
tran 0.2u 4m
let iexp = i(vprobe_exp)

* down step at 1 ms, up step at 3 ms; overshoot against the step's size
meas tran before_down AVG iexp from=0.8m to=1m
meas tran after_down AVG iexp from=2.8m to=3m
meas tran low_peak MIN iexp from=1m to=2m
meas tran after_up AVG iexp from=3.8m to=4m
meas tran high_peak MAX iexp from=3m to=4m
let step_down_overshoot_pct = 100 * (after_down - low_peak) / (before_down - after_down)
let step_up_overshoot_pct = 100 * (high_peak - after_up) / (after_up - after_down)
echo "step_down_overshoot_pct = $&step_down_overshoot_pct"
echo "step_up_overshoot_pct = $&step_up_overshoot_pct"
.endc
.end
