* rajvga THD against output level
.include rajvga.spice
.include benches/pins.spice
.param vcpoint = 0.2

* differential 1 kHz source, 1 kOhm a side, amplitude set from the AC gain
Vcm cm 0 0.75
Vinp inp_s cm DC 0 AC 0.5 SIN(0 1m 1k)
Vinn inn_s cm DC 0 AC -0.5 SIN(0 -1m 1k)
XRinp inp_s inp 0 sky130_fd_pr__res_high_po w=0.69 l=1.0
XRinn inn_s inn 0 sky130_fd_pr__res_high_po w=0.69 l=1.0
Vvc vc_s 0 {vcref+vcpoint}

X1 vdd 0 inp inn outp outn vc vcref ibias ic tm tpad rajvga

.options klu

.control
set wr_singlescale

* differential output levels in mVpp, low to high
compose levels values 50 100 200 300 450 650 900 1200 1600 2000
let k = 0
while k < length(levels)
  * input from the AC gain at the control point
  ac lin 1 1k 1k
  let gain = mag(v(outp) - v(outn))
  let mvpp = levels[k]
  let amplitude = mvpp / 4000 / gain
  alter @vinp[sin] = [ 0 $&amplitude 1k ]
  let amplitude = -amplitude
  alter @vinn[sin] = [ 0 $&amplitude 1k ]
  set record = "thd_level_{$&mvpp}.txt"

  * five periods after 10 ms of settling
  tran 2u 15m 10m
  linearize v(outp) v(outn)
  let out = v(outp) - v(outn)
  wrdata $record out
  let k = k + 1
end
.endc
.end
