* rajvga supply ripple on the copies' gate line
.include rajvga.spice
.include benches/pins.spice

* quiet input at its common mode, 1 kOhm a side
Vcm cm 0 0.75
XRinp cm inp 0 sky130_fd_pr__res_high_po w=0.69 l=1.0
XRinn cm inn 0 sky130_fd_pr__res_high_po w=0.69 l=1.0
Vvc vc_s 0 {vcref}

X1 vdd 0 inp inn outp outn vc vcref ibias ic tm tpad rajvga

.options klu

.control
let vref = @vvcref[dc]
alter vdd acmag = 1
let k = 0

* bottom and top of the span
while k < 2
  let vset = vref - 0.2 + 0.4 * k
  alter vvc dc = $&vset
  if k = 0
    set place = bottom
  else
    set place = top
  end

  * Weigh the gate ripple by gm/Id of a gain1 tail unit: the gain goes as its current squared.
  op
  let gm_id = abs(@m.x1.xgain1.xe1.msky130_fd_pr__pfet_01v8[gm] / @m.x1.xgain1.xe1.msky130_fd_pr__pfet_01v8[id])
  set gm_id = "$&gm_id"

  * Read 100 Hz, 1 kHz and 10 kHz at points 0, 10 and 20
  ac dec 10 100 10k
  let h = mag(v(vdd) - v(x1.vgexp))
  let hcd = mag(v(vdd) - v(x1.vgcd))
  let db100 = 20 * log10(h[0])
  let db1k = 20 * log10(h[10])
  let db10k = 20 * log10(h[20])
  let dbcd10k = 20 * log10(hcd[20])
  let gm_id = $gm_id

  * Take the gain's swing in dB pp for 10 mV of ripple, 2 * 2 * 8.686 * gm/Id * 10 mV * |H|, worst of the three
  let worst = max(max(h[0], h[10]), h[20])
  let sens = 4 * 8.686 * gm_id * 0.01 * worst
  echo "gate_ripple_100_db_$place = $&db100"
  echo "gate_ripple_1k_db_$place = $&db1k"
  echo "gate_ripple_10k_db_$place = $&db10k"
  echo "master_ripple_10k_db_$place = $&dbcd10k"
  echo "copy_gm_id_$place = $&gm_id"
  echo "gain_ripple_db_$place = $&sens"
  let k = k + 1
end
.endc
.end
