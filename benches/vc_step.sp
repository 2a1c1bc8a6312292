* rajvga gain settling after full-span steps of vc
.include rajvga.spice
.include benches/pins.spice
.param vin = 5m
.param tone = 10k

* 10 kHz differential input, 1 kOhm a side, in four runs: sine and cosine, each of both signs
* The DC servo makes the chain a high-pass below about 26 Hz, so a DC input no longer shows the gain. The sine
* and cosine runs give the output's instantaneous amplitude, sqrt(a^2 + b^2), whatever the chain's phase, and
* the difference of the two signs cancels the output offset and whatever the tails' step puts on the output by
* itself. The tone starts at t = 0, and the servo's slow answer to its start stays on the output as a near-DC
* term of f_c/f of the amplitude: at 10 kHz that is 0.3% or less, 0.02 dB, against 0.2 dB at 1 kHz.
.param phase = 0
.param polarity = 1
Vcm cm 0 0.75
Binp inp_s cm V = polarity * vin / 2 * sin(2 * pi * tone * time + phase) * (time > 0)
Binn inn_s cm V = -polarity * vin / 2 * sin(2 * pi * tone * time + phase) * (time > 0)
XRinp inp_s inp 0 sky130_fd_pr__res_high_po w=0.69 l=1.0
XRinn inn_s inn 0 sky130_fd_pr__res_high_po w=0.69 l=1.0

* vc - vcref from -0.20 to +0.20 V at 0.1 ms and back at 0.6 ms, 1 us edges
Vvc vc_s 0 PWL(0 {vcref-0.2} 100u {vcref-0.2} 101u {vcref+0.2} 600u {vcref+0.2} 601u {vcref-0.2})

X1 vdd 0 inp inn outp outn vc vcref ibias ic tm tpad rajvga

.options klu

.control
set wr_singlescale
let runs = 0

* sine positive, sine negative, cosine positive, cosine negative
foreach name sin_pos sin_neg cos_pos cos_neg
  if runs = 1 or runs = 3
    alterparam polarity = -1
  else
    alterparam polarity = 1
  end
  if runs >= 2
    alterparam phase = 1.5707963267948966
  else
    alterparam phase = 0
  end
  reset
  tran 0.1u 1.1m 0 1u
  linearize v(vc) v(vcref) v(inp) v(inn) v(outp) v(outn)
  let control = v(vc) - v(vcref)
  let input = v(inp) - v(inn)
  let output = v(outp) - v(outn)
  wrdata settle_{$name}.txt control input output
  let runs = runs + 1
end
.endc
.end
