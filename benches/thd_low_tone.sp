* rajvga THD at 100 Hz at the top of the span
.include rajvga.spice
.include benches/pins.spice
.param vos = 0
.param incm = 0.75

* differential 100 Hz source, 1 kOhm a side, amplitude set from the AC gain at 100 Hz
Vcm cm 0 {incm}
Vinp inp_s cm DC {vos/2} AC 0.5 SIN({vos/2} 1m 100)
Vinn inn_s cm DC {-vos/2} AC -0.5 SIN({-vos/2} -1m 100)
XRinp inp_s inp 0 sky130_fd_pr__res_high_po w=0.69 l=1.0
XRinn inn_s inn 0 sky130_fd_pr__res_high_po w=0.69 l=1.0
Vvc vc_s 0 {vcref+0.2}

X1 vdd 0 inp inn outp outn vc vcref ibias ic tm tpad rajvga

.options klu

.control
set wr_singlescale

let amplitudes = vector(2)
let k = 0

* inputs for 200 and 400 mVpp out from the gain at 100 Hz, where the servos still act
ac lin 1 100 100
let gain = mag(v(outp) - v(outn))
let amplitudes[0] = 0.05 / gain
let amplitudes[1] = 0.1 / gain
destroy

* 200 mVpp, then 400 mVpp differential out
while k < 2
  let amplitude = amplitudes[k]
  let offset = @vinp[dc]
  alter @vinp[sin] = [ $&offset $&amplitude 100 ]
  let offset = @vinn[dc]
  let amplitude = -amplitude
  alter @vinn[sin] = [ $&offset $&amplitude 100 ]

  * twenty periods, the last five kept; the loops settle within about four time constants at the top
  tran 20u 200m 150m 20u
  linearize v(outp) v(outn)
  let out = v(outp) - v(outn)
  if k = 0
    wrdata thd_low_tone_200.txt out
  else
    wrdata thd_low_tone_400.txt out
  end
  destroy
  let k = k + 1
end
.endc
.end
