* rajvga pad cascode loop, Tian probe
.include benches/pins.spice
.param tmpin = 1.8

* leaves wired as in rajvga.spice, the pad loop broken between its amplifier and the cascode gate
Xbias vdd 0 ibias ic ia ib ivc ivi iref1 iref2 vgexp vgcd ilimhi ilimlo isv1 isv2 rajvga_bias
Xvi vdd 0 vc vcref ia ivi ilimhi ilimlo rajvga_vi
Xcore vdd 0 ia ib ivc sab scd rajvga_core
Xexpmir vdd 0 sab scd sab dexp vgexp vgexp vgcd vgcd rajvga_expmir
Xgain1 vdd 0 inp inn mid_p mid_n vgexp iref1 ofs1_p ofs1_n rajvga_gain1
Xgain2 vdd 0 mid_p mid_n outp_i outn_i vgexp iref2 ofs2_p ofs2_n rajvga_gain2
Xload vdd 0 outp_i outn_i senp senn rajvga_load
Xservo1 vdd 0 mid_p mid_n isv1 ofs1_p ofs1_n rajvga_servo1
Xservo2 vdd 0 senp senn isv2 ofs2_p ofs2_n rajvga_servo2
Xtmux vdd 0 tm vgexp dexp outp_i outn_i outp outn tpad vcg_drive vcg rajvga_tmux
Vloop vcg_drive vcg DC 0 AC 0
Iloop 0 vcg DC 0 AC 0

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
let levels = vector(3) * 0.5
let vref = @vvcref[dc]
let k = 0

* bottom, middle and top of the span (0, 1, 2), tester at 0, 0.5 and 1.0 V (0, 1, 2)
while k < 3
  let vset = vref + xs[k]
  alter vvc dc = $&vset
  let j = 0
  while j < 3
    let vpad = levels[j]
    alter vtpad dc = $&vpad

    * voltage run, then current run
    alter vloop ac = 1
    ac dec 20 10 100meg
    let drive = v(vcg_drive)
    set voltage_run = $curplot
    alter vloop ac = 0
    alter iloop ac = 1
    ac dec 20 10 100meg
    let probe = i(vloop)
    alter iloop ac = 0
    set name = loop_span{$&k}_pad{$&j}
    wrdata $name {$voltage_run}.drive probe
    let j = j + 1
  end
  let k = k + 1
end
.endc
.end
