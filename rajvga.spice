* rajvga top cell
.subckt rajvga vdd vss inp inn outp outn vc vcref ibias ic tm tpad

* bias
Xbias vdd vss ibias ic ia ib ivc ivi iref1 iref2 vgexp vgcd ilimhi ilimlo isv1 isv2 rajvga_bias

* control to current
Xvi vdd vss vc vcref ia ivi ilimhi ilimlo rajvga_vi

* converter and output mirror
Xcore vdd vss ia ib ivc sab scd rajvga_core
Xexpmir vdd vss sab scd sab dexp vgexp vgexp vgcd vgcd rajvga_expmir

* gain chain, each cell with its own DC servo
Xgain1 vdd vss inp inn mid_p mid_n vgexp iref1 ofs1_p ofs1_n rajvga_gain1
Xservo1 vdd vss mid_p mid_n isv1 ofs1_p ofs1_n rajvga_servo1
Xgain2 vdd vss mid_p mid_n outp_i outn_i vgexp iref2 ofs2_p ofs2_n rajvga_gain2
Xload vdd vss outp_i outn_i senp senn rajvga_load
Xservo2 vdd vss senp senn isv2 ofs2_p ofs2_n rajvga_servo2

* test mux
Xtmux vdd vss tm vgexp dexp outp_i outn_i outp outn tpad vcg vcg rajvga_tmux
.ends rajvga
