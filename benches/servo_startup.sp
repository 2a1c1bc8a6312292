* rajvga DC servo start-up from a 10 us supply ramp
.include rajvga.spice
.param vcref = 0.25
.param icpin = 1u

* supply and reference currents, ramped together
Vdd vdd 0 DC {vdd} PWL(0 0 10u {vdd})
Iibias vdd ibias DC 1u PWL(0 0 10u 1u)
Iic vdd ic DC {icpin} PWL(0 0 10u {icpin})

* control, 10 kOhm source each
Vvcref vcref_s 0 {vcref}
XRvcref vcref_s vcref 0 sky130_fd_pr__res_high_po w=0.69 l=20
Vvc vc_s 0 {vcref - 0.2}
XRvc vc_s vc 0 sky130_fd_pr__res_high_po w=0.69 l=20

* test pin and pad, 1 kOhm each
Vtm tm_s 0 0
XRtm tm_s tm 0 sky130_fd_pr__res_high_po w=0.69 l=1.0
Vtpad tpad_s 0 DC 0.5 PWL(0 0 10u 0.5)
XRtpad tpad_s tpad 0 sky130_fd_pr__res_high_po w=0.69 l=1.0

* next stage, 1 pF a side
XCoutp outp 0 sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
XCoutn outn 0 sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36

* quiet input at its common mode, 1 kOhm a side
Vcm cm 0 0.75
XRinp cm inp 0 sky130_fd_pr__res_high_po w=0.69 l=1.0
XRinn cm inn 0 sky130_fd_pr__res_high_po w=0.69 l=1.0

X1 vdd 0 inp inn outp outn vc vcref ibias ic tm tpad rajvga

.option method=gear
.options klu

.control
save outp outn
let vref = @vvcref[dc]
let times = vector(2)
let points = vector(2)
let points[0] = vref - 0.2
let points[1] = vref + 0.2
let k = 0

* bottom and top of the span: settled output DC at the full supply, then the ramp
while k < 2
  let vset = points[k]
  alter vvc dc = $&vset
  op
  let final = v(outp) - v(outn)
  set settled = $curplot
  tran 20u 400m 0 500u
  let error = abs(v(outp) - v(outn) - {$settled}.final)
  let last = length(error) - 1
* An output that has not settled at the end of the run reports the run's length, one never 5 mV off reports zero.
  let settle_s = time[last]
  if error[last] < 5m
    let settle_s = 0
    if vecmax(error) >= 5m
      meas tran settle_s when error=5m fall=last
    end
  end
  let times[k] = settle_s * 1000
  let k = k + 1
end

let startup_bottom_ms = times[0]
let startup_top_ms = times[1]
let startup_ms = vecmax(times)
echo "startup_bottom_ms = $&startup_bottom_ms"
echo "startup_top_ms = $&startup_top_ms"
echo "startup_ms = $&startup_ms"
.endc
.end
