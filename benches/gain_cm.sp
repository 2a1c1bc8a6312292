* rajvga gain against input common mode
.include rajvga.spice
.include benches/pins.spice
.param incm = 1.0

* differential drive, 1 kOhm a side, common mode stepped by the bench
Vcm cm 0 0.75
Vincm incm_ref 0 {incm}
Vinp inp_s cm DC 0 AC 0.5
Vinn inn_s cm DC 0 AC -0.5
XRinp inp_s inp 0 sky130_fd_pr__res_high_po w=0.69 l=1.0
XRinn inn_s inn 0 sky130_fd_pr__res_high_po w=0.69 l=1.0
Vvc vc_s 0 {vcref}

X1 vdd 0 inp inn outp outn vc vcref ibias ic tm tpad rajvga

* Every operating point ends in gmin stepping, so direct Newton is skipped before it. The points converge
* to the same tolerances.
.options itl2=10 noopiter klu

.control
let vref = @vvcref[dc]
let cmtest = @vincm[dc]
let points = vector(3) * 0.2 - 0.2
let worst = 0
let k = 0

* bottom, middle and top of the span, 1 kHz gain at 0.75 V and at the tested common mode
while k < 3
  let vset = vref + points[k]
  alter vvc dc = $&vset
  alter vcm dc = 0.75
  ac lin 1 1k 1k
  let nominal = db(v(outp) - v(outn))
  set nominal_db = $&nominal
  alter vcm dc = $&cmtest
  ac lin 1 1k 1k
  let tested = db(v(outp) - v(outn))
  let deviation = tested - $nominal_db
  if abs(deviation) > abs(worst)
    let worst = deviation
  end
  if k = 0
    echo "gain_bottom_db = $&tested"
  end
  if k = 1
    echo "gain_middle_db = $&tested"
  end
  if k = 2
    echo "gain_top_db = $&tested"
  end
  let k = k + 1
end
let magnitude = abs(worst)
echo "cm_gain_dev_db = $&magnitude"
echo "cm_gain_shift_db = $&worst"
.endc
.end
