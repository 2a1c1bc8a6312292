* rajvga DC attenuation of the servos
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
let attens = vector(3)
let passes = vector(3)
let lows = vector(3)
let vref = @vvcref[dc]
let k = 0

* bottom, middle and top of the span
while k < 3
  let vset = vref + xs[k]
  alter vvc dc = $&vset
  ac dec 20 0.001 10k
  let gain = db(v(outp) - v(outn))
  meas ac pass_db find gain at=1k
  meas ac dc_db find gain at=0.01
  let attens[k] = pass_db - dc_db
  let passes[k] = pass_db
  let lows[k] = dc_db
  destroy
  let k = k + 1
end

* gain at 1 kHz less the gain at 0.01 Hz, positive when the servos remove DC
let servo_atten_db = attens[0]
let servo_atten_middle_db = attens[1]
let servo_atten_top_db = attens[2]
echo "servo_atten_db = $&servo_atten_db"
echo "servo_atten_middle_db = $&servo_atten_middle_db"
echo "servo_atten_top_db = $&servo_atten_top_db"

* the gains behind them
let k = 0
foreach point bottom middle top
  let pass_db = passes[k]
  let dc_db = lows[k]
  echo "gain_1khz_{$point}_db = $&pass_db"
  echo "gain_0p01hz_{$point}_db = $&dc_db"
  let k = k + 1
end
.endc
.end
