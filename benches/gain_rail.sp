* rajvga gain over the whole control rail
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
let top = @vdd[dc]

* vc from 0 V to vdd in 50 mV steps, at I_C = 1.0 uA and then 0.6 uA
foreach current 1u 0.6u
  alter iic dc = $current
  let vset = 0
  while vset < top + 1e-6
    alter vvc dc = $&vset
    ac lin 1 1k 1k
    let vc_now = vset
    let gain = db(v(outp) - v(outn))
    if $current = 1u
      wrdata rail10.txt vc_now gain
    else
      wrdata rail06.txt vc_now gain
    end
    let vset = vset + 0.05
  end
end
.endc
.end
