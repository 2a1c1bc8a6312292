* rajvga supply current by block
.include benches/pins.spice

* leaves wired as in rajvga.spice, each block's vdd through its own probe
Xbias vdd_bias 0 ibias ic ia ib ivc ivi iref1 iref2 vgexp vgcd ilimhi ilimlo isv1 isv2 rajvga_bias
Vprobe_bias vdd vdd_bias 0
Xvi vdd_vi 0 vc vcref ia ivi ilimhi ilimlo rajvga_vi
Vprobe_vi vdd vdd_vi 0
Xcore vdd_core 0 ia ib ivc sab scd rajvga_core
Vprobe_core vdd vdd_core 0
Xexpmir vdd_expmir 0 sab scd sab dexp vgexp vgexp vgcd vgcd rajvga_expmir
Vprobe_expmir vdd vdd_expmir 0
Xgain1 vdd_gain1 0 inp inn mid_p mid_n vgexp iref1 ofs1_p ofs1_n rajvga_gain1
Vprobe_gain1 vdd vdd_gain1 0
Xgain2 vdd_gain2 0 mid_p mid_n outp_i outn_i vgexp iref2 ofs2_p ofs2_n rajvga_gain2
Vprobe_gain2 vdd vdd_gain2 0
Xload vdd_load 0 outp_i outn_i senp senn rajvga_load
Vprobe_load vdd vdd_load 0
Xservo1 vdd_servo1 0 mid_p mid_n isv1 ofs1_p ofs1_n rajvga_servo1
Vprobe_servo1 vdd vdd_servo1 0
Xservo2 vdd_servo2 0 senp senn isv2 ofs2_p ofs2_n rajvga_servo2
Vprobe_servo2 vdd vdd_servo2 0
Xtmux vdd_tmux 0 tm vgexp dexp outp_i outn_i outp outn tpad vcg vcg rajvga_tmux
Vprobe_tmux vdd vdd_tmux 0

* quiet input at its common mode, 1 kOhm a side
Vcm cm 0 0.75
XRinp cm inp 0 sky130_fd_pr__res_high_po w=0.69 l=1.0
XRinn cm inn 0 sky130_fd_pr__res_high_po w=0.69 l=1.0
Vvc vc_s 0 {vcref}

.options klu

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
  foreach block bias vi core expmir gain1 gain2 load servo1 servo2 tmux
    let current = i(vprobe_$block) * 1e6
    echo "i_{$block}_{$point}_ua = $&current"
  end

* branches, each the sum of its devices' drain currents on the vdd side, in uA
  let b = 0
  foreach u 1 2 3 4 5
    let b = b + @m.xbias.xpr{$u}.msky130_fd_pr__pfet_01v8[id]
  end
  let bu = b * 1e6
  echo "b_bias_pmos_reference_{$point}_ua = $&bu"
  let b = 0
  foreach u 1 2 3 4 5 6 7 8
    let b = b + @m.xbias.xpv{$u}.msky130_fd_pr__pfet_01v8[id]
  end
  let bu = b * 1e6
  echo "b_bias_vc_stack_{$point}_ua = $&bu"
  let b = 0
  foreach u 1 2 3 4
    let b = b + @m.xbias.xpg{$u}.msky130_fd_pr__pfet_01v8[id]
  end
  let bu = b * 1e6
  echo "b_bias_gain1_reference_{$point}_ua = $&bu"
  let b = 0
  foreach u 1 2 3 4 5
    let b = b + @m.xbias.xpc{$u}.msky130_fd_pr__pfet_01v8[id]
  end
  let bu = b * 1e6
  echo "b_bias_ic_reference_{$point}_ua = $&bu"
  let b = @m.xbias.xpa9.msky130_fd_pr__pfet_01v8[id]
  foreach u 1 2 3 4 5
    let b = b + @m.xbias.xpa{$u}.msky130_fd_pr__pfet_01v8[id]
  end
  let bu = b * 1e6
  echo "b_bias_squarer_a_input_{$point}_ua = $&bu"
  let b = 0
  foreach u 1 2 3 4
    let b = b + @m.xbias.xpb{$u}.msky130_fd_pr__pfet_01v8[id]
  end
  let bu = b * 1e6
  echo "b_bias_squarer_b_input_{$point}_ua = $&bu"
  let b = @m.xvi.xmb.msky130_fd_pr__pfet_01v8[id]
  let bu = b * 1e6
  echo "b_vi_tail_reference_{$point}_ua = $&bu"
  let b = 0
  foreach u 1a 1b 1c 1d 2a 2b 2c 2d
    let b = b + @m.xvi.xmt{$u}.msky130_fd_pr__pfet_01v8[id]
  end
  let bu = b * 1e6
  echo "b_vi_pair_tails_{$point}_ua = $&bu"
  let b = @m.xvi.xmlp.msky130_fd_pr__pfet_01v8[id] + @m.xvi.xmlo.msky130_fd_pr__pfet_01v8[id]
  let bu = b * 1e6
  echo "b_vi_output_mirror_{$point}_ua = $&bu"
  let b = 0
  foreach u 1 2 3
    let b = b + @m.xexpmir.xpe{$u}.msky130_fd_pr__pfet_01v8[id]
  end
  let bu = b * 1e6
  echo "b_expmir_iexp_master_{$point}_ua = $&bu"
  let b = 0
  foreach u 12 22 32
    let b = b + @m.xexpmir.xpm{$u}.msky130_fd_pr__pfet_01v8[id]
  end
  let bu = b * 1e6
  echo "b_expmir_scd_master_{$point}_ua = $&bu"
  let b = 0
  foreach u 12 22 32
    let b = b + @m.xexpmir.xpc{$u}.msky130_fd_pr__pfet_01v8[id]
  end
  let bu = b * 1e6
  echo "b_expmir_scd_copy_{$point}_ua = $&bu"
  let b = @m.xexpmir.xfa.msky130_fd_pr__nfet_01v8[id] + @m.xexpmir.xfc.msky130_fd_pr__nfet_01v8[id]
  let bu = b * 1e6
  echo "b_expmir_followers_{$point}_ua = $&bu"
  let b = i(vprobe_gain1)
  foreach u 1 2 3 4 5 6 7 8 9 10 11 12
    let b = b - @m.xgain1.xe{$u}.msky130_fd_pr__pfet_01v8[id]
  end
  let bu = b * 1e6
  echo "b_gain1_diodes_{$point}_ua = $&bu"
  let b = 0
  foreach u 1 2 3 4 5 6 7 8 9 10 11 12
    let b = b + @m.xgain1.xe{$u}.msky130_fd_pr__pfet_01v8[id]
  end
  let bu = b * 1e6
  echo "b_gain1_output_tail_{$point}_ua = $&bu"
  let b = 0
  foreach u 1 2 3 4
    let b = b + @m.xgain2.xpr{$u}.msky130_fd_pr__pfet_01v8[id]
  end
  let bu = b * 1e6
  echo "b_gain2_reference_{$point}_ua = $&bu"
  let b = 0
  foreach u 11 12 13 14 15 21 22 23 24 25
    let b = b + @m.xgain2.xpt{$u}.msky130_fd_pr__pfet_01v8[id]
  end
  let bu = b * 1e6
  echo "b_gain2_input_tails_{$point}_ua = $&bu"
  let b = @m.xgain2.xbp.msky130_fd_pr__pfet_01v8[id] + @m.xgain2.xe.msky130_fd_pr__pfet_01v8[id]
  let bu = b * 1e6
  echo "b_gain2_cascode_bias_and_tail_master_{$point}_ua = $&bu"
  let b = 0
  foreach u 1 2 3 4 5 6
    let b = b + @m.xgain2.xcp{$u}.msky130_fd_pr__pfet_01v8[id] + @m.xgain2.xcn{$u}.msky130_fd_pr__pfet_01v8[id]
  end
  let bu = b * 1e6
  echo "b_gain2_dc_sources_{$point}_ua = $&bu"
  let b = 0
  foreach u 1 2 3 4 5
    let b = b + @m.xservo1.xpr{$u}.msky130_fd_pr__pfet_01v8[id] + @m.xservo2.xpr{$u}.msky130_fd_pr__pfet_01v8[id]
  end
  let bu = b * 1e6
  echo "b_servo_references_{$point}_ua = $&bu"
  let b = @m.xservo1.xpn.msky130_fd_pr__pfet_01v8[id] + @m.xservo1.xpq.msky130_fd_pr__pfet_01v8[id]
  let bu = b * 1e6
  echo "b_servo1_tail_reference_and_replica_{$point}_ua = $&bu"
  let b = @m.xservo1.xcp2.msky130_fd_pr__nfet_01v8[id] + @m.xservo1.xcp3.msky130_fd_pr__nfet_01v8[id] + @m.xservo1.xcn2.msky130_fd_pr__nfet_01v8[id] + @m.xservo1.xcn3.msky130_fd_pr__nfet_01v8[id]
  let bu = b * 1e6
  echo "b_servo1_corrector_dumps_{$point}_ua = $&bu"
  let b = @m.xservo2.xpn.msky130_fd_pr__pfet_01v8[id] + @m.xservo2.xnq.msky130_fd_pr__nfet_01v8[id]
  let bu = b * 1e6
  echo "b_servo2_tail_reference_and_replica_{$point}_ua = $&bu"
  let b = 0
  foreach u 1 2 3
    let b = b + @m.xservo2.xtp{$u}.msky130_fd_pr__pfet_01v8[id] + @m.xservo2.xtn{$u}.msky130_fd_pr__pfet_01v8[id]
  end
  let bu = b * 1e6
  echo "b_servo2_corrector_tails_{$point}_ua = $&bu"
  let total = -i(vdd) * 1e6
  echo "i_total_{$point}_ua = $&total"
  let k = k + 1
end
.endc
.end
