* rajvga output DC after full-span moves of vc, quiet input
.include rajvga.spice
.include benches/pins.spice

* quiet input at its common mode, 1 kOhm a side
Vcm cm 0 0.75
XRinp cm inp 0 sky130_fd_pr__res_high_po w=0.69 l=1.0
XRinn cm inn 0 sky130_fd_pr__res_high_po w=0.69 l=1.0

* vc - vcref from -0.20 to +0.20 V and back, first in 1 us, then in 20 ms, 80 ms apart
Vvc vc_s 0 PWL(0 {vcref-0.2} 5m {vcref-0.2} 5.001m {vcref+0.2} 85m {vcref+0.2} 85.001m {vcref-0.2}
+ 165m {vcref-0.2} 185m {vcref+0.2} 245m {vcref+0.2} 265m {vcref-0.2})

X1 vdd 0 inp inn outp outn vc vcref ibias ic tm tpad rajvga

.options klu

.control
tran 10u 325m 0 50u
let out = v(outp) - v(outn)

* largest distance of the output from its value at each move's start, until the next move
let starts = vector(4)
let starts[0] = 5m
let starts[1] = 85m
let starts[2] = 165m
let starts[3] = 245m
let moves = vector(4)
let k = 0
while k < 4
  let t0 = starts[k]
  let t1 = t0 + 80m - 20u
  meas tran held find out at=$&t0
  meas tran highest max out from=$&t0 to=$&t1
  meas tran lowest min out from=$&t0 to=$&t1
  let moves[k] = 1000 * max(highest - held, held - lowest)
  let k = k + 1
end
let step_up_mv = moves[0]
let step_down_mv = moves[1]
let ramp_up_mv = moves[2]
let ramp_down_mv = moves[3]
let dc_step_mv = max(moves[0], moves[1])
let dc_ramp_mv = max(moves[2], moves[3])
echo "step_up_mv = $&step_up_mv"
echo "step_down_mv = $&step_down_mv"
echo "ramp_up_mv = $&ramp_up_mv"
echo "ramp_down_mv = $&ramp_down_mv"
echo "dc_step_mv = $&dc_step_mv"
echo "dc_ramp_mv = $&dc_ramp_mv"

* the gain must have moved: I_exp at both ends of the span
meas tran iexp_low find v(x1.vgexp) at=4m
meas tran iexp_high find v(x1.vgexp) at=80m
let vgexp_move_mv = 1000 * (iexp_low - iexp_high)
echo "vgexp_move_mv = $&vgexp_move_mv"
.endc
.end
