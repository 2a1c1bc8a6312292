* rajvga low-frequency droop of the DC servo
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

.options klu

.control
let xs = vector(3) * 0.2 - 0.2
let droops = vector(3)
let corners = vector(3)
let peaks = vector(3)
let vref = @vvcref[dc]
let k = 0

* bottom, middle and top of the span
while k < 3
  let vset = vref + xs[k]
  alter vvc dc = $&vset
  ac dec 20 0.01 10k
  let gain = db(v(outp) - v(outn))
  meas ac top_db find gain at=1k
  meas ac low_db find gain at=100
  let droops[k] = abs(top_db - low_db)
  let peaks[k] = vecmax(gain) - top_db
  let edge = top_db - 3
  meas ac corner_hz when gain=edge cross=1
  let corners[k] = corner_hz
  destroy
  let k = k + 1
end

* the largest distance of the 100 Hz gain from the 1 kHz gain, either way, and the high-pass corners
let lf_droop_db = vecmax(droops)
* peaking above the 1 kHz gain, the servo loop's margin
let lf_peak_db = vecmax(peaks)
echo "lf_peak_db = $&lf_peak_db"
let corner_bottom_hz = corners[0]
let corner_middle_hz = corners[1]
let corner_top_hz = corners[2]
echo "lf_droop_db = $&lf_droop_db"
echo "corner_bottom_hz = $&corner_bottom_hz"
echo "corner_middle_hz = $&corner_middle_hz"
echo "corner_top_hz = $&corner_top_hz"
.endc
.end
