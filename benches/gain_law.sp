* rajvga AC gain over the control span
.include rajvga.spice
.include benches/pins.spice

* differential drive, 1 kOhm a side
Vcm cm 0 0.75
Vinp inp_s cm DC 0 AC 0.5
Vinn inn_s cm DC 0 AC -0.5
XRinp inp_s inp 0 sky130_fd_pr__res_high_po w=0.69 l=1.0
XRinn inn_s inn 0 sky130_fd_pr__res_high_po w=0.69 l=1.0
Vvc vc_s 0 {vcref}

X1 vdd 0 inp inn outp outn vc vcref ibias ic tm tpad rajvga

* Every operating point before an AC step ends in gmin stepping, so direct Newton is skipped before it. The
* points converge to the same tolerances.
.options itl2=10 noopiter klu

.control
set wr_singlescale
set appendwrite
let xs = (vector(21) - 10) * 0.02
let vref = @vvcref[dc]
let k = 0

* step the span, 1 kHz AC at each step, one row each
while k < 21
  let vset = vref + xs[k]
  alter vvc dc = $&vset
  ac lin 1 1k 1k
  let x = vset - vref
  let gain = db(v(outp) - v(outn))
  wrdata gain.txt x gain
  let k = k + 1
end
.endc
.end
