* rajvga gain cells against I_exp at the ends of the span
.include benches/pins.spice

* leaves wired as in rajvga.spice, with a probe on the I_exp master
Xbias vdd 0 ibias ic ia ib ivc ivi iref1 iref2 vgexp vgcd ilimhi ilimlo isv1 isv2 rajvga_bias
Xvi vdd 0 vc vcref ia ivi ilimhi ilimlo rajvga_vi
Xcore vdd 0 ia ib ivc sab scd rajvga_core
Xexpmir vdd 0 sab scd iexp dexp vgexp vgexp vgcd vgcd rajvga_expmir
Vprobe_exp iexp sab 0
Xgain1 vdd 0 inp inn mid_p mid_n vgexp iref1 ofs1_p ofs1_n rajvga_gain1
Xservo1 vdd 0 mid_p mid_n isv1 ofs1_p ofs1_n rajvga_servo1
Xgain2 vdd 0 mid_p mid_n outp_i outn_i vgexp iref2 ofs2_p ofs2_n rajvga_gain2
Xload vdd 0 outp_i outn_i senp senn rajvga_load
Xservo2 vdd 0 senp senn isv2 ofs2_p ofs2_n rajvga_servo2
Xtmux vdd 0 tm vgexp dexp outp_i outn_i outp outn tpad vcg vcg rajvga_tmux

* differential drive, 1 kOhm a side
Vcm cm 0 0.75
Vinp inp_s cm DC 0 AC 0.5
Vinn inn_s cm DC 0 AC -0.5
XRinp inp_s inp 0 sky130_fd_pr__res_high_po w=0.69 l=1.0
XRinn inn_s inn 0 sky130_fd_pr__res_high_po w=0.69 l=1.0
Vvc vc_s 0 {vcref}

.options klu

.control
let vref = @vvcref[dc]
let xs = vector(2) * 0.4 - 0.2
let masters = vector(2)
let copies2 = vector(2)
let coms2 = vector(2)
let exs2 = vector(2)
let cms1 = vector(2)
let sinks1 = vector(2)
let pairs1 = vector(2)
let sources2 = vector(2)
let pairs2 = vector(2)
let gms1 = vector(2)
let gms2 = vector(2)
let g1 = vector(2)
let g1in = vector(2)
let g1out = vector(2)
let g2 = vector(2)
let g2in = vector(2)
let g2out = vector(2)
let chain = vector(2)
let id1 = vector(2)
let gmid1 = vector(2)
let z1 = vector(2)
let id2 = vector(2)
let gmid2 = vector(2)
let z2 = vector(2)
let k = 0

while k < 2
  let vset = vref + xs[k]
  alter vvc dc = $&vset
  op
  let masters[k] = abs(i(vprobe_exp))

  * output pairs, one unit a side, scaled to the side
  let id1p = 16 * abs(@m.xgain1.xop1.msky130_fd_pr__pfet_01v8_lvt[id])
  let id1n = 16 * abs(@m.xgain1.xon1.msky130_fd_pr__pfet_01v8_lvt[id])
  let gm1p = 16 * @m.xgain1.xop1.msky130_fd_pr__pfet_01v8_lvt[gm]
  let gm1n = 16 * @m.xgain1.xon1.msky130_fd_pr__pfet_01v8_lvt[gm]
  let id2p = 2 * abs(@m.xgain2.xqp1.msky130_fd_pr__nfet_01v8_lvt[id])
  let id2n = 2 * abs(@m.xgain2.xqn1.msky130_fd_pr__nfet_01v8_lvt[id])
  let gm2p = 2 * @m.xgain2.xqp1.msky130_fd_pr__nfet_01v8_lvt[gm]
  let gm2n = 2 * @m.xgain2.xqn1.msky130_fd_pr__nfet_01v8_lvt[gm]
  let id1[k] = id1p + id1n
  let id2[k] = id2p + id2n
  let gmid1[k] = (gm1p + gm1n) / (id1p + id1n)
  let gmid2[k] = (gm2p + gm2n) / (id2p + id2n)
  let gms1[k] = (gm1p + gm1n) / 2

  * gain2's tail master and tail drain
  let copies2[k] = 3 * abs(@m.xgain2.xe.msky130_fd_pr__pfet_01v8[id]) / masters[k]
  let coms2[k] = v(xgain2.com)
  let exs2[k] = v(xgain2.ex)
  let cms1[k] = v(xgain1.cm)

  * output resistance of gain1's sinks, three stacks under fifteen cascode units a side
  let r3 = 1 / @m.xgain1.xkp3.msky130_fd_pr__nfet_01v8_lvt[gds]
  let r2 = 1 / @m.xgain1.xkp2.msky130_fd_pr__nfet_01v8_lvt[gds]
  let r1 = 1 / @m.xgain1.xkp1.msky130_fd_pr__nfet_01v8_lvt[gds]
  let gt2 = @m.xgain1.xkp2.msky130_fd_pr__nfet_01v8_lvt[gm] + @m.xgain1.xkp2.msky130_fd_pr__nfet_01v8_lvt[gmbs]
  let gt1 = @m.xgain1.xkp1.msky130_fd_pr__nfet_01v8_lvt[gm] + @m.xgain1.xkp1.msky130_fd_pr__nfet_01v8_lvt[gmbs]
  let rlow = r2 + r3 * (1 + gt2 * r2)
  let rt = 1 / (15 * @m.xgain1.xkpt1.msky130_fd_pr__nfet_01v8_lvt[gds])
  let gtt = 15 * (@m.xgain1.xkpt1.msky130_fd_pr__nfet_01v8_lvt[gm] + @m.xgain1.xkpt1.msky130_fd_pr__nfet_01v8_lvt[gmbs])
  let sinks1[k] = rt + (r1 + rlow * (1 + gt1 * r1)) / 3 * (1 + gtt * rt)

  * output resistance of gain1's cascoded pair, a side
  let rc = 1 / @m.xgain1.xcp.msky130_fd_pr__pfet_01v8[gds]
  let rp = 1 / (16 * @m.xgain1.xop1.msky130_fd_pr__pfet_01v8_lvt[gds])
  let pairs1[k] = rc + rp * (1 + @m.xgain1.xcp.msky130_fd_pr__pfet_01v8[gm] * rc)

  * gain2's sources and cascoded pair, a side
  let sources2[k] = 1 / (6 * @m.xgain2.xcp1.msky130_fd_pr__pfet_01v8[gds])
  let rc = 1 / @m.xgain2.xcp.msky130_fd_pr__nfet_01v8_lvt[gds]
  let rp = 1 / (2 * @m.xgain2.xqp1.msky130_fd_pr__nfet_01v8_lvt[gds])
  let gtc = @m.xgain2.xcp.msky130_fd_pr__nfet_01v8_lvt[gm] + @m.xgain2.xcp.msky130_fd_pr__nfet_01v8_lvt[gmbs]
  let pairs2[k] = rc + rp * (1 + gtc * rc)
  let gms2[k] = (gm2p + gm2n) / 2

  * 1 kHz gain of each stage
  ac lin 1 1k 1k
  let vin = v(inp) - v(inn)
  let vd1 = v(ofs1_p) - v(ofs1_n)
  let vmid = v(mid_p) - v(mid_n)
  let vd2 = v(ofs2_p) - v(ofs2_n)
  let vout = v(outp_i) - v(outn_i)
  let g1[k] = mag(vmid / vin)
  let g1in[k] = mag(vd1 / vin)
  let g1out[k] = mag(vmid / vd1)
  let g2[k] = mag(vout / vmid)
  let g2in[k] = mag(vd2 / vmid)
  let g2out[k] = mag(vout / vd2)
  let chain[k] = mag((v(outp) - v(outn)) / vin)
  let z1[k] = g1out[k] / gms1[k]
  let z2[k] = g2out[k] / gms2[k]
  destroy all
  let k = k + 1
end

* figures at each end
let iexp_bottom_ua = 1e6 * masters[0]
let iexp_top_ua = 1e6 * masters[1]
let span_db = 20 * log10(masters[1] / masters[0])
let chain_bottom_db = db(chain[0])
let chain_top_db = db(chain[1])
let gain1_bottom_db = db(g1[0])
let gain1_top_db = db(g1[1])
let gain2_bottom_db = db(g2[0])
let gain2_top_db = db(g2[1])
let load1_bottom_kohm = 1e-3 * z1[0]
let load1_top_kohm = 1e-3 * z1[1]
let load2_bottom_kohm = 1e-3 * z2[0]
let load2_top_kohm = 1e-3 * z2[1]
let gmid1_bottom = gmid1[0]
let gmid1_top = gmid1[1]
let gmid2_bottom = gmid2[0]
let gmid2_top = gmid2[1]
let tail1_bottom = id1[0] / masters[0]
let tail1_top = id1[1] / masters[1]
let tail2_bottom = id2[0] / masters[0]
let tail2_top = id2[1] / masters[1]
echo "iexp_bottom_ua = $&iexp_bottom_ua"
echo "iexp_top_ua = $&iexp_top_ua"
echo "span_db = $&span_db"
echo "chain_bottom_db = $&chain_bottom_db"
echo "chain_top_db = $&chain_top_db"
echo "gain1_bottom_db = $&gain1_bottom_db"
echo "gain1_top_db = $&gain1_top_db"
echo "gain2_bottom_db = $&gain2_bottom_db"
echo "gain2_top_db = $&gain2_top_db"
echo "tail1_bottom = $&tail1_bottom"
echo "tail1_top = $&tail1_top"
echo "tail2_bottom = $&tail2_bottom"
echo "tail2_top = $&tail2_top"
echo "gmid1_bottom = $&gmid1_bottom"
echo "gmid1_top = $&gmid1_top"
echo "gmid2_bottom = $&gmid2_bottom"
echo "gmid2_top = $&gmid2_top"
echo "load1_bottom_kohm = $&load1_bottom_kohm"
echo "load1_top_kohm = $&load1_top_kohm"
echo "load2_bottom_kohm = $&load2_bottom_kohm"
echo "load2_top_kohm = $&load2_top_kohm"

* gain2's tail master against I_exp, tail drain and master gate, gain1's interstage common mode
let copy2_bottom = copies2[0]
let copy2_top = copies2[1]
let com2_bottom_v = coms2[0]
let com2_top_v = coms2[1]
let ex2_bottom_v = exs2[0]
let ex2_top_v = exs2[1]
let cm1_bottom_v = cms1[0]
let cm1_top_v = cms1[1]
echo "copy2_bottom = $&copy2_bottom"
echo "copy2_top = $&copy2_top"
echo "com2_bottom_v = $&com2_bottom_v"
echo "com2_top_v = $&com2_top_v"
echo "ex2_bottom_v = $&ex2_bottom_v"
echo "ex2_top_v = $&ex2_top_v"
echo "cm1_bottom_v = $&cm1_bottom_v"
echo "cm1_top_v = $&cm1_top_v"

* shunts of each output node, a side
let sinks1_bottom_mohm = 1e-6 * sinks1[0]
let sinks1_top_mohm = 1e-6 * sinks1[1]
let pairs1_bottom_mohm = 1e-6 * pairs1[0]
let pairs1_top_mohm = 1e-6 * pairs1[1]
let sources2_bottom_mohm = 1e-6 * sources2[0]
let sources2_top_mohm = 1e-6 * sources2[1]
let pairs2_bottom_mohm = 1e-6 * pairs2[0]
let pairs2_top_mohm = 1e-6 * pairs2[1]
echo "sinks1_bottom_mohm = $&sinks1_bottom_mohm"
echo "sinks1_top_mohm = $&sinks1_top_mohm"
echo "pairs1_bottom_mohm = $&pairs1_bottom_mohm"
echo "pairs1_top_mohm = $&pairs1_top_mohm"
echo "sources2_bottom_mohm = $&sources2_bottom_mohm"
echo "sources2_top_mohm = $&sources2_top_mohm"
echo "pairs2_bottom_mohm = $&pairs2_bottom_mohm"
echo "pairs2_top_mohm = $&pairs2_top_mohm"

* loss of each cell against its tail, and its causes, top against bottom (dB)
let loss1_db = span_db - (gain1_top_db - gain1_bottom_db)
let loss2_db = span_db - (gain2_top_db - gain2_bottom_db)
let loss_db = 2 * span_db - (chain_top_db - chain_bottom_db)
let loss1_input_db = -db(g1in[1] / g1in[0])
let loss1_tail_db = -db(tail1_top / tail1_bottom)
let loss1_gmid_db = -db(gmid1_top / gmid1_bottom)
let loss1_load_db = -db(z1[1] / z1[0])
let loss2_input_db = -db(g2in[1] / g2in[0])
let loss2_tail_db = -db(tail2_top / tail2_bottom)
let loss2_gmid_db = -db(gmid2_top / gmid2_bottom)
let loss2_load_db = -db(z2[1] / z2[0])
echo "loss_db = $&loss_db"
echo "loss1_db = $&loss1_db"
echo "loss1_input_db = $&loss1_input_db"
echo "loss1_tail_db = $&loss1_tail_db"
echo "loss1_gmid_db = $&loss1_gmid_db"
echo "loss1_load_db = $&loss1_load_db"
echo "loss2_db = $&loss2_db"
echo "loss2_input_db = $&loss2_input_db"
echo "loss2_tail_db = $&loss2_tail_db"
echo "loss2_gmid_db = $&loss2_gmid_db"
echo "loss2_load_db = $&loss2_load_db"
.endc
.end
