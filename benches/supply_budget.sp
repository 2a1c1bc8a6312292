* rajvga supply current by block
.include benches/pins.spice

* leaves wired as in rajvga.spice, each block's vdd through its own probe
Xbias vdd_bias 0 ibias ic ia ib ivc ivi iref1 iref2 vgexp vgcd ilimhi ilimlo isv rajvga_bias
Vprobe_bias vdd vdd_bias 0
Xvi vdd_vi 0 vc vcref ia ivi ilimhi ilimlo rajvga_vi
Vprobe_vi vdd vdd_vi 0
Xcore vdd_core 0 ia ib ivc sab scd rajvga_core
Vprobe_core vdd vdd_core 0
Xexpmir vdd_expmir 0 sab scd sab dexp vgexp vgexp vgcd vgcd rajvga_expmir
Vprobe_expmir vdd vdd_expmir 0
Xgain1 vdd_gain1 0 inp inn mid_p mid_n vgexp iref1 ofs_p ofs_n rajvga_gain1
Vprobe_gain1 vdd vdd_gain1 0
Xgain2 vdd_gain2 0 mid_p mid_n outp_i outn_i vgexp iref2 rajvga_gain2
Vprobe_gain2 vdd vdd_gain2 0
Xload vdd_load 0 outp_i outn_i senp senn rajvga_load
Vprobe_load vdd vdd_load 0
Xservo vdd_servo 0 senp senn isv ofs_p ofs_n rajvga_servo
Vprobe_servo vdd vdd_servo 0
Xtmux vdd_tmux 0 tm vgexp dexp outp_i outn_i outp outn tpad vcg vcg rajvga_tmux
Vprobe_tmux vdd vdd_tmux 0

* quiet input at its common mode, 1 kOhm a side
Vcm cm 0 0.75
XRinp cm inp 0 sky130_fd_pr__res_high_po w=0.69 l=1.0
XRinn cm inn 0 sky130_fd_pr__res_high_po w=0.69 l=1.0
Vvc vc_s 0 {vcref}

.control
let vref = @vvcref[dc]
let ends = vector(2) * 0.4 - 0.2
let k = 0

* operating point at the bottom and the top of the span, block currents in uA
while k < 2
  let vset = vref + ends[k]
  alter vvc dc = $&vset
  op
  if k = 0
    set point = bottom
  else
    set point = top
  end
  foreach block bias vi core expmir gain1 gain2 load servo tmux
    let current = i(vprobe_$block) * 1e6
    echo "i_{$block}_{$point}_ua = $&current"
  end
  let total = -i(vdd) * 1e6
  echo "i_total_{$point}_ua = $&total"
  let k = k + 1
end
.endc
.end
