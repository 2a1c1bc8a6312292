* rajvga gain at the ends of the span and across the audio band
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
let gains = vector(3)
let droops = vector(3)
let vref = @vvcref[dc]
let k = 0

* bottom, middle and top of the span, 1 kHz and 10 kHz
while k < 3
  let vset = vref + xs[k]
  alter vvc dc = $&vset
  ac dec 1 1k 10k
  let gain = db(v(outp) - v(outn))
  let gains[k] = gain[0]
  let droops[k] = abs(gain[1] - gain[0])
  destroy
  let k = k + 1
end

let band_range_db = gains[2] - gains[0]
let band_droop_db = vecmax(droops)
let gain_bottom_db = gains[0]
let gain_middle_db = gains[1]
let gain_top_db = gains[2]
echo "band_range_db = $&band_range_db"
echo "band_droop_db = $&band_droop_db"
echo "gain_bottom_db = $&gain_bottom_db"
echo "gain_middle_db = $&gain_middle_db"
echo "gain_top_db = $&gain_top_db"
.endc
.end
