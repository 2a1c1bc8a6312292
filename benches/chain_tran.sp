* rajvga chain transient over the control span
.include rajvga.spice
.include benches/pins.spice

* 10 mVpp differential at 1 kHz, 1 kOhm a side
Vcm cm 0 0.75
Vinp inp_s cm DC 0 SIN(0 2.5m 1k)
Vinn inn_s cm DC 0 SIN(0 -2.5m 1k)
XRinp inp_s inp 0 sky130_fd_pr__res_high_po w=0.69 l=1.0
XRinn inn_s inn 0 sky130_fd_pr__res_high_po w=0.69 l=1.0

* control at the bottom, middle and top of the span, 3 ms each
Vvc vc_s 0 PWL(0 {vcref-0.2} 3m {vcref-0.2} 3.01m {vcref} 6m {vcref} 6.01m {vcref+0.2} 9m {vcref+0.2})

X1 vdd 0 inp inn outp outn vc vcref ibias ic tm tpad rajvga

.options klu

.control
tran 2u 9m
let out = v(outp) - v(outn)
meas tran out_bottom PP out from=2m to=3m
meas tran out_middle PP out from=5m to=6m
meas tran out_top PP out from=8m to=9m
let range_db = 20*log10(out_top/out_bottom)
let bottom_db = 20*log10(out_bottom/10m)
let middle_db = 20*log10(out_middle/10m)
let top_db = 20*log10(out_top/10m)
echo "tran_range_db = $&range_db"
echo "tran_gain_bottom_db = $&bottom_db"
echo "tran_gain_middle_db = $&middle_db"
echo "tran_gain_top_db = $&top_db"
.endc
.end
