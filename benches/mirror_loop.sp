* rajvga output mirror loops, Tian probe
.include benches/pins.spice

* leaves wired as in rajvga.spice, each loop broken between follower and master gate
Xbias vdd 0 ibias ic ia ib ivc ivi iref1 iref2 vgab_drive vgcd_drive ilimhi ilimlo isv1 isv2 rajvga_bias
Xvi vdd 0 vc vcref ia ivi ilimhi ilimlo rajvga_vi
Xcore vdd 0 ia ib ivc sab scd rajvga_core
Xexpmir vdd 0 sab scd sab dexp vgab_drive vgexp vgcd_drive vgcd_master rajvga_expmir
Vloop_ab vgab_drive vgexp DC 0 AC 0
Iloop_ab 0 vgexp DC 0 AC 0
Vloop_cd vgcd_drive vgcd_master DC 0 AC 0
Iloop_cd 0 vgcd_master DC 0 AC 0
Xgain1 vdd 0 inp inn mid_p mid_n vgexp iref1 ofs1_p ofs1_n rajvga_gain1
Xgain2 vdd 0 mid_p mid_n outp_i outn_i vgexp iref2 ofs2_p ofs2_n rajvga_gain2
Xload vdd 0 outp_i outn_i senp senn rajvga_load
Xservo1 vdd 0 mid_p mid_n isv1 ofs1_p ofs1_n rajvga_servo1
Xservo2 vdd 0 senp senn isv2 ofs2_p ofs2_n rajvga_servo2
Xtmux vdd 0 tm vgexp dexp outp_i outn_i outp outn tpad vcg vcg rajvga_tmux

* quiet input at its common mode, 1 kOhm a side
Vcm cm 0 0.75
XRinp cm inp 0 sky130_fd_pr__res_high_po w=0.69 l=1.0
XRinn cm inn 0 sky130_fd_pr__res_high_po w=0.69 l=1.0
Vvc vc_s 0 {vcref}

* Every operating point before an AC run ends in gmin stepping, so direct Newton is skipped before it. The
* points converge to the same tolerances.
.options itl2=10 noopiter klu

.control
set wr_singlescale
let xs = vector(3) * 0.2 - 0.2
let vref = @vvcref[dc]
let k = 0

* bottom, middle and top of the span (0, 1, 2)
while k < 3
  let vset = vref + xs[k]
  alter vvc dc = $&vset

  * AB loop: voltage run, then current run
  alter vloop_ab ac = 1
  ac dec 20 10 100meg
  let drive = v(vgab_drive)
  set voltage_run = $curplot
  alter vloop_ab ac = 0
  alter iloop_ab ac = 1
  ac dec 20 10 100meg
  let probe = i(vloop_ab)
  alter iloop_ab ac = 0
  wrdata loop_ab_$&k {$voltage_run}.drive probe

  * CD loop
  alter vloop_cd ac = 1
  ac dec 20 10 100meg
  let drive = v(vgcd_drive)
  set voltage_run = $curplot
  alter vloop_cd ac = 0
  alter iloop_cd ac = 1
  ac dec 20 10 100meg
  let probe = i(vloop_cd)
  alter iloop_cd ac = 0
  wrdata loop_cd_$&k {$voltage_run}.drive probe

  let k = k + 1
end
.endc
.end
