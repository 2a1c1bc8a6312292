* rajvga transconductor over the control span
.param vcref = 0.25

* supply, reference currents and control through 10 kOhm
Vdd vdd 0 {vdd}
Iibias vdd ibias 1u
Iic vdd ic 1u
Vvcref vcref_s 0 {vcref}
XRvcref vcref_s vcref 0 sky130_fd_pr__res_high_po w=0.69 l=20
XRvc vc_s vc 0 sky130_fd_pr__res_high_po w=0.69 l=20

* transconductor into squarer A, wired as in rajvga.spice, with probes on its output and its supply
Xbias vdd 0 ibias ic ia ib ivc ivi iref1 iref2 vgexp vgcd ilimhi ilimlo isv1 isv2 rajvga_bias
Xvi vdd_vi 0 vc vcref ii ivi ilimhi ilimlo rajvga_vi
Vprobe_vdd vdd vdd_vi 0
Vprobe_ii ii ia 0
Xcore vdd 0 ia ib ivc sab scd rajvga_core
Xexpmir vdd 0 sab scd sab dexp vgexp vgexp vgcd vgcd rajvga_expmir

* the bias outputs of the gain cells, loaded by resistors
XRr1 iref1 0 0 sky130_fd_pr__res_high_po w=0.35 l=200
XRr2 vdd iref2 0 sky130_fd_pr__res_high_po w=0.35 l=200
Vvc vc_s 0 {vcref}

.options klu

.control
save i(vprobe_ii) i(vprobe_vdd) v(ia) v(vc) v(vcref)
save @m.xvi.xmp1.msky130_fd_pr__pfet_01v8[vds] @m.xvi.xmp1.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xvi.xmp2.msky130_fd_pr__pfet_01v8[vds] @m.xvi.xmp2.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xvi.xmt1a.msky130_fd_pr__pfet_01v8[vds] @m.xvi.xmt1a.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xvi.xmt2a.msky130_fd_pr__pfet_01v8[vds] @m.xvi.xmt2a.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xvi.xmn1a.msky130_fd_pr__nfet_01v8[vds] @m.xvi.xmn1a.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xvi.xmn2a.msky130_fd_pr__nfet_01v8[vds] @m.xvi.xmn2a.msky130_fd_pr__nfet_01v8[vdsat]
let vref = @vvcref[dc]
let vlow = vref - 0.2
let vhigh = vref + 0.2
dc vvc $&vlow $&vhigh 0.02

* fit a line to I_i
let x = v(vc) - v(vcref)
let mx = mean(x)
let sxx = mean((x - mx) * (x - mx))
let ymain = i(vprobe_ii)
let gm_main = mean((x - mx) * (ymain - mean(ymain))) / sxx
let res_main = ymain - mean(ymain) - gm_main * (x - mx)

* report figures against full scale Gm times 0.2 V
let vi_gm_us = gm_main * 1e6
let vi_a = gm_main * 0.2 / 1e-6
let vi_lin_pct = 100 * vecmax(abs(res_main)) / (gm_main * 0.2)
let vi_offset_na = ymain[10] * 1e9

* find the smallest saturation margin
let m_p1 = @m.xvi.xmp1.msky130_fd_pr__pfet_01v8[vds] - @m.xvi.xmp1.msky130_fd_pr__pfet_01v8[vdsat]
let m_p2 = @m.xvi.xmp2.msky130_fd_pr__pfet_01v8[vds] - @m.xvi.xmp2.msky130_fd_pr__pfet_01v8[vdsat]
let m_t1 = @m.xvi.xmt1a.msky130_fd_pr__pfet_01v8[vds] - @m.xvi.xmt1a.msky130_fd_pr__pfet_01v8[vdsat]
let m_t2 = @m.xvi.xmt2a.msky130_fd_pr__pfet_01v8[vds] - @m.xvi.xmt2a.msky130_fd_pr__pfet_01v8[vdsat]
let m_n1 = @m.xvi.xmn1a.msky130_fd_pr__nfet_01v8[vds] - @m.xvi.xmn1a.msky130_fd_pr__nfet_01v8[vdsat]
let m_n2 = @m.xvi.xmn2a.msky130_fd_pr__nfet_01v8[vds] - @m.xvi.xmn2a.msky130_fd_pr__nfet_01v8[vdsat]
let vi_margin_pair_mv = 1000 * min(vecmin(m_p1), vecmin(m_p2))
let vi_margin_tail_mv = 1000 * min(vecmin(m_t1), vecmin(m_t2))
let vi_margin_mirror_mv = 1000 * min(vecmin(m_n1), vecmin(m_n2))
let vi_margin_mv = min(vi_margin_pair_mv, min(vi_margin_tail_mv, vi_margin_mirror_mv))

* read the supply and the node
let vi_idd_ua = i(vprobe_vdd)[10] * 1e6
let vi_node_lo_v = vecmin(v(ia))
let vi_node_hi_v = vecmax(v(ia))

echo "vi_gm_us = $&vi_gm_us"
echo "vi_a = $&vi_a"
echo "vi_lin_pct = $&vi_lin_pct"
echo "vi_offset_na = $&vi_offset_na"
echo "vi_margin_mv = $&vi_margin_mv"
echo "vi_margin_pair_mv = $&vi_margin_pair_mv"
echo "vi_margin_tail_mv = $&vi_margin_tail_mv"
echo "vi_margin_mirror_mv = $&vi_margin_mirror_mv"
echo "vi_idd_ua = $&vi_idd_ua"
echo "vi_node_lo_v = $&vi_node_lo_v"
echo "vi_node_hi_v = $&vi_node_hi_v"
.endc
.end
