* rajvga gain1 diode headroom over the span
.include rajvga.spice
.include benches/pins.spice

* quiet input at its common mode, 1 kOhm a side
Vcm cm 0 0.75
XRinp cm inp 0 sky130_fd_pr__res_high_po w=0.69 l=1.0
XRinn cm inn 0 sky130_fd_pr__res_high_po w=0.69 l=1.0
Vvc vc_s 0 {vcref}

X1 vdd 0 inp inn outp outn vc vcref ibias ic tm tpad rajvga

* read the simulation temperature as a node voltage, for U_T
Btemp temp_c 0 V = temper
Rtemp temp_c 0 1meg

.options klu

.control
let vref = @vvcref[dc]
let points = vector(3) * 0.2 - 0.2
let worst = 1e3
let k = 0

* read each point of the span at its operating point
while k < 3
  let vset = vref + points[k]
  alter vvc dc = $&vset
  op
  if k = 0
    set point = bottom
  end
  if k = 1
    set point = middle
  end
  if k = 2
    set point = top
  end
  echo "gain1_diodes: operating point at the $point of the span"

  * derive U_T from the temperature the run was given
  let temp_now = v(temp_c)
  let ut = 1.380649e-23 * (temp_now + 273.15) / 1.602176634e-19
  let ut_mv = ut * 1000

  * take the diode VSD in volts and in U_T, both sides
  let vsd_p = v(x1.xgain1.vs) - v(x1.ofs1_p)
  let vsd_n = v(x1.xgain1.vs) - v(x1.ofs1_n)
  let vsd_p_ut = vsd_p / ut
  let vsd_n_ut = vsd_n / ut
  if vsd_p_ut < worst
    let worst = vsd_p_ut
  end
  if vsd_n_ut < worst
    let worst = vsd_n_ut
  end

  * read gm/ID of one diode unit and one output unit a side
  let id_p = @m.x1.xgain1.xdp1.msky130_fd_pr__pfet_01v8_lvt[id]
  let id_n = @m.x1.xgain1.xdn1.msky130_fd_pr__pfet_01v8_lvt[id]
  let gmid_p = @m.x1.xgain1.xdp1.msky130_fd_pr__pfet_01v8_lvt[gm] / abs(id_p)
  let gmid_n = @m.x1.xgain1.xdn1.msky130_fd_pr__pfet_01v8_lvt[gm] / abs(id_n)
  let gmid_op = @m.x1.xgain1.xop1.msky130_fd_pr__pfet_01v8_lvt[gm] / abs(@m.x1.xgain1.xop1.msky130_fd_pr__pfet_01v8_lvt[id])
  let gmid_on = @m.x1.xgain1.xon1.msky130_fd_pr__pfet_01v8_lvt[gm] / abs(@m.x1.xgain1.xon1.msky130_fd_pr__pfet_01v8_lvt[id])
  let vs_drop = v(vdd) - v(x1.xgain1.vs)
  let tail_vsd = v(vdd) - v(x1.xgain1.com)


  * print the point's figures
  echo "temp_c_{$point} = $&temp_now"
  echo "ut_mv_{$point} = $&ut_mv"
  echo "diode_vsd_p_{$point}_v = $&vsd_p"
  echo "diode_vsd_n_{$point}_v = $&vsd_n"
  echo "diode_vsd_p_{$point}_ut = $&vsd_p_ut"
  echo "diode_vsd_n_{$point}_ut = $&vsd_n_ut"
  echo "diode_gmid_p_{$point} = $&gmid_p"
  echo "diode_gmid_n_{$point} = $&gmid_n"
  echo "output_gmid_p_{$point} = $&gmid_op"
  echo "output_gmid_n_{$point} = $&gmid_on"
  echo "vs_drop_{$point}_v = $&vs_drop"
  echo "tail_vsd_{$point}_v = $&tail_vsd"

  * print the unit currents and the diode node
  let unit_p_na = 1e9 * abs(id_p)
  let unit_n_na = 1e9 * abs(id_n)
  let dp_v = v(x1.ofs1_p)
  echo "diode_unit_id_p_{$point}_na = $&unit_p_na"
  echo "diode_unit_id_n_{$point}_na = $&unit_n_na"
  echo "dp_{$point}_v = $&dp_v"
  let k = k + 1
end

* report the smallest VSD of both sides over the span
echo "diode_vsd_ut_min = $&worst"
.endc
.end
