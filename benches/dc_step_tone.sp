* rajvga output DC after full-span moves of vc with a 1 kHz tone playing
.include rajvga.spice
.include benches/pins.spice
.param polarity = 1
.param vin = 4m

* 1 kHz differential tone of 4 mV, near 200 mVpp out at the top of the span, 1 kOhm a side, both signs
Vcm cm 0 0.75
Binp inp_s cm V = polarity * vin / 2 * sin(2 * pi * 1k * time)
Binn inn_s cm V = -polarity * vin / 2 * sin(2 * pi * 1k * time)
XRinp inp_s inp 0 sky130_fd_pr__res_high_po w=0.69 l=1.0
XRinn inn_s inn 0 sky130_fd_pr__res_high_po w=0.69 l=1.0

* vc - vcref from -0.20 to +0.20 V in 1 us at 5 ms, back at 85 ms
Vvc vc_s 0 PWL(0 {vcref-0.2} 5m {vcref-0.2} 5.001m {vcref+0.2} 85m {vcref+0.2} 85.001m {vcref-0.2})

X1 vdd 0 inp inn outp outn vc vcref ibias ic tm tpad rajvga

.options klu

.control
* Half the sum of the two signs cancels the tone and keeps the output's DC and even part.
alterparam polarity = 1
reset
tran 5u 165m 0 10u
linearize v(outp) v(outn)
let positive = v(outp) - v(outn)
set first = $curplot
alterparam polarity = -1
reset
tran 5u 165m 0 10u
linearize v(outp) v(outn)
let out = (v(outp) - v(outn) + {$first}.positive) / 2
let tone = {$first}.positive

* largest distance of the DC from its value at each step, until the next one
meas tran held_up find out at=5m
meas tran high_up max out from=5m to=84.99m
meas tran low_up min out from=5m to=84.99m
meas tran held_down find out at=85m
meas tran high_down max out from=85m to=164.99m
meas tran low_down min out from=85m to=164.99m
let tone_step_up_mv = 1000 * max(high_up - held_up, held_up - low_up)
let tone_step_down_mv = 1000 * max(high_down - held_down, held_down - low_down)
let tone_step_mv = max(tone_step_up_mv, tone_step_down_mv)
echo "tone_step_up_mv = $&tone_step_up_mv"
echo "tone_step_down_mv = $&tone_step_down_mv"
echo "tone_step_mv = $&tone_step_mv"

* the tone's level at the top of the span, for the record
meas tran tone_top_pp pp tone from=80m to=84.99m
let tone_top_mvpp = 1000 * tone_top_pp
echo "tone_top_mvpp = $&tone_top_mvpp"
.endc
.end
