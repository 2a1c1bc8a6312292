* rajvga power-up from a 10 us supply ramp
.param vcref = 0.25
.param icpin = 1u

* supply and reference currents, ramped together
Vdd vdd 0 DC {vdd} PWL(0 0 10u {vdd})
Iibias vdd ibias DC 1u PWL(0 0 10u 1u)
Iic vdd ic DC {icpin} PWL(0 0 10u {icpin})

* control at the bottom of the span, where the loops are slowest, 10 kOhm source each
Vvcref vcref_s 0 {vcref}
XRvcref vcref_s vcref 0 sky130_fd_pr__res_high_po w=0.69 l=20
Vvc vc_s 0 {vcref - 0.2}
XRvc vc_s vc 0 sky130_fd_pr__res_high_po w=0.69 l=20

* test pin and pad, 1 kOhm each, tester powered with the chip
Vtm tm_s 0 DC 0 PWL(0 0 10u 0)
XRtm tm_s tm 0 sky130_fd_pr__res_high_po w=0.69 l=1.0
Vtpad tpad_s 0 DC 0.5 PWL(0 0 10u 0.5)
XRtpad tpad_s tpad 0 sky130_fd_pr__res_high_po w=0.69 l=1.0

* next stage, 1 pF a side
XCoutp outp 0 sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
XCoutn outn 0 sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36

* quiet input at its common mode, 1 kOhm a side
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

* Trapezoidal integration rings in the master gates' charge currents, 0.1 uA on the probe, so Gear is used.
.option method=gear
.options klu

.control
let supply = @vdd[dc]

* normal mode: the settled state at the full supply, then the ramp
op
let sab_ref = v(sab)
let scd_ref = v(scd)
let vgexp_ref = v(vgexp)
let common_ref = (v(outp) + v(outn)) / 2
set settled = $curplot
tran 0.2u 1m
let last = length(time) - 1
let sab_dev = abs(v(sab) - {$settled}.sab_ref)
let scd_dev = abs(v(scd) - {$settled}.scd_ref)
let vgexp_dev = abs(v(vgexp) - {$settled}.vgexp_ref)
let common_dev = abs((v(outp) + v(outn)) / 2 - {$settled}.common_ref)

* worst of the four at each time point; 1 mV on vgexp is 3% of I_exp
* A state that has not settled at the end of the run reports the run's length as its settling time.
let worst = (sab_dev + scd_dev + abs(sab_dev - scd_dev)) / 2
let worst = (worst + vgexp_dev + abs(worst - vgexp_dev)) / 2
let worst = (worst + common_dev + abs(worst - common_dev)) / 2
if worst[last] < 1m
  meas tran normal_settle_s when worst=1m fall=last
else
  let normal_settle_s = time[last]
end
meas tran normal_supply_a avg i(vdd) from=980u to=1m
let common_v = {$settled}.common_ref
let state_dev = worst[last] * 1000
let settle_us = normal_settle_s * 1e6
let idle_ua = -normal_supply_a * 1e6
echo "normal_common_v = $&common_v"
echo "normal_state_dev_mv = $&state_dev"
echo "normal_settle_us = $&settle_us"
echo "normal_idle_ua = $&idle_ua"

* test mode: tm ramps with the supply
alter @vtm[dc] = $&supply
alter @vtm[pwl] = [ 0 0 10e-6 $&supply ]
op
let sab_ref = v(sab)
let scd_ref = v(scd)
let vgexp_ref = v(vgexp)
let vcg_ref = v(vcg)
set settled = $curplot
tran 0.2u 1m
let last = length(time) - 1
let sab_dev = abs(v(sab) - {$settled}.sab_ref)
let scd_dev = abs(v(scd) - {$settled}.scd_ref)
let vgexp_dev = abs(v(vgexp) - {$settled}.vgexp_ref)
let vcg_dev = abs(v(vcg) - {$settled}.vcg_ref)
let worst = (sab_dev + scd_dev + abs(sab_dev - scd_dev)) / 2
let worst = (worst + vgexp_dev + abs(worst - vgexp_dev)) / 2
let worst = (worst + vcg_dev + abs(worst - vcg_dev)) / 2
if worst[last] < 1m
  meas tran test_settle_s when worst=1m fall=last
else
  let test_settle_s = time[last]
end
meas tran test_supply_a avg i(vdd) from=980u to=1m
let ratio = i(vtpad) / i(vprobe_exp)
let vcg_v = {$settled}.vcg_ref
let state_dev = worst[last] * 1000
let settle_us = test_settle_s * 1e6
let idle_ua = -test_supply_a * 1e6
let pad_err = abs(ratio[last] - 1) * 100
echo "test_vcg_v = $&vcg_v"
echo "test_state_dev_mv = $&state_dev"
echo "test_settle_us = $&settle_us"
echo "test_idle_ua = $&idle_ua"
echo "test_pad_err_pct = $&pad_err"
.endc
.end
