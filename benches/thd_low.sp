* rajvga THD at the bottom and middle of the span
.include rajvga.spice
.include benches/pins.spice

* differential 1 kHz source, 1 kOhm a side, amplitude set from the AC gain at each point
Vcm cm 0 0.75
Vinp inp_s cm DC 0 AC 0.5 SIN(0 1m 1k)
Vinn inn_s cm DC 0 AC -0.5 SIN(0 -1m 1k)
XRinp inp_s inp 0 sky130_fd_pr__res_high_po w=0.69 l=1.0
XRinn inn_s inn 0 sky130_fd_pr__res_high_po w=0.69 l=1.0
Vvc vc_s 0 {vcref}

X1 vdd 0 inp inn outp outn vc vcref ibias ic tm tpad rajvga

* Every operating point ends in gmin stepping, so direct Newton is skipped before it. The points converge
* to the same tolerances.
.options itl2=10 noopiter klu

.control
set wr_singlescale
let vref = @vvcref[dc]
let points = vector(2) * 0.2 - 0.2
let k = 0

* bottom (-0.2 V) and middle (0 V), 200 mVpp differential out each
while k < 2
  let vset = vref + points[k]
  alter vvc dc = $&vset
  ac lin 1 1k 1k
  let gain = mag(v(outp) - v(outn))
  let amplitude = 0.05 / gain
  alter @vinp[sin] = [ 0 $&amplitude 1k ]
  let amplitude = -amplitude
  alter @vinn[sin] = [ 0 $&amplitude 1k ]

  * five periods after 10 ms of settling
  tran 2u 15m 10m
  linearize v(outp) v(outn)
  let out = v(outp) - v(outn)
  if k = 0
    wrdata thd_bottom.txt out
  else
    wrdata thd_middle.txt out
  end
  let k = k + 1
end
.endc
.end
