* rajvga bench pins
.param vcref = 0.25
.param icpin = 1u
.param icstep = {icpin}
.param tmpin = 0

* supply and reference currents
Vdd vdd 0 {vdd}
Iibias vdd ibias 1u
* ic steps to icstep at 1 ms and back at 3 ms in a transient; DC analyses use icpin
Iic vdd ic DC {icpin} PULSE({icpin} {icstep} 1m 1u 1u 2m 4m)

* control, 10 kOhm source each, vc_s driven by the bench
Vvcref vcref_s 0 {vcref}
XRvcref vcref_s vcref 0 sky130_fd_pr__res_high_po w=0.69 l=20
XRvc vc_s vc 0 sky130_fd_pr__res_high_po w=0.69 l=20

* test pin and pad, 1 kOhm each
Vtm tm_s 0 {tmpin}
XRtm tm_s tm 0 sky130_fd_pr__res_high_po w=0.69 l=1.0
Vtpad tpad_s 0 0.5
XRtpad tpad_s tpad 0 sky130_fd_pr__res_high_po w=0.69 l=1.0

* next stage, 1 pF a side
XCoutp outp 0 sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
XCoutn outn 0 sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
