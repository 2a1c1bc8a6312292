* vi_sweep control transconductor sweep
.param vcref=0.25

* supplies and bias
Vdd vdd 0 {vdd}
Vaux vaux 0 {vdd}
Ib1 ibvi1 0 0.5u
Ib2 ibvi2 0 0.5u
Ib3 ibvi3 0 0.5u

* control inputs through 10 kOhm of poly
Vref nr 0 {vcref}
Vdv nc nr 0
XRsc nc vc 0 sky130_fd_pr__res_high_po w=0.35 l=10
XRsr nr vcref 0 sky130_fd_pr__res_high_po w=0.35 l=10

* main copy into a squarer input stand-in
XDUT vdd 0 vc vcref ii ibvi1 rajvga_vi
Vii ii node 0
Il vaux node 1.25u
XL1 node node mid 0 sky130_fd_pr__nfet_01v8_lvt W=7 L=14 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XL2 mid node 0 0 sky130_fd_pr__nfet_01v8_lvt W=7 L=14 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
* estimated wire
Cw_node node 0 5f

* copies with the output held at 0.45 V and 0.6 V
XLO vaux 0 vc vcref iilo ibvi2 rajvga_vi
Vlo iilo 0 0.45
XHI vaux 0 vc vcref iihi ibvi3 rajvga_vi
Vhi iihi 0 0.6

.control
save i(Vii) i(Vdd) i(Vlo) i(Vhi) v(node) v(nc) v(nr)
save @m.xdut.xmp1.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xmp1.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xdut.xmp2.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xmp2.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xdut.xmt1a.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xmt1a.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xdut.xmt2a.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xmt2a.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xdut.xmn1.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xmn1.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xmn2.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xmn2.msky130_fd_pr__nfet_01v8[vdsat]
dc Vdv -0.2 0.2 0.02

* fit a line to each output
let x = v(nc) - v(nr)
let mx = mean(x)
let sxx = mean((x - mx) * (x - mx))
let ymain = i(Vii)
let ylo = i(Vlo)
let yhi = i(Vhi)
let gm_main = mean((x - mx) * (ymain - mean(ymain))) / sxx
let gm_lo = mean((x - mx) * (ylo - mean(ylo))) / sxx
let gm_hi = mean((x - mx) * (yhi - mean(yhi))) / sxx
let res_main = ymain - mean(ymain) - gm_main * (x - mx)
let res_lo = ylo - mean(ylo) - gm_lo * (x - mx)
let res_hi = yhi - mean(yhi) - gm_hi * (x - mx)

* report figures against full scale Gm times 0.2 V
let vi_gm_us = gm_main * 1e6
let vi_a = gm_main * 0.2 / 1e-6
let vi_lin_pct = 100 * vecmax(abs(res_main)) / (gm_main * 0.2)
let vi_offset_na = ymain[10] * 1e9
let vi_gm045_us = gm_lo * 1e6
let vi_lin045_pct = 100 * vecmax(abs(res_lo)) / (gm_lo * 0.2)
let vi_offset045_na = ylo[10] * 1e9
let vi_gm060_us = gm_hi * 1e6
let vi_lin060_pct = 100 * vecmax(abs(res_hi)) / (gm_hi * 0.2)
let vi_offset060_na = yhi[10] * 1e9

* find the smallest saturation margin
let m_p1 = @m.xdut.xmp1.msky130_fd_pr__pfet_01v8[vds] - @m.xdut.xmp1.msky130_fd_pr__pfet_01v8[vdsat]
let m_p2 = @m.xdut.xmp2.msky130_fd_pr__pfet_01v8[vds] - @m.xdut.xmp2.msky130_fd_pr__pfet_01v8[vdsat]
let m_t1 = @m.xdut.xmt1a.msky130_fd_pr__pfet_01v8[vds] - @m.xdut.xmt1a.msky130_fd_pr__pfet_01v8[vdsat]
let m_t2 = @m.xdut.xmt2a.msky130_fd_pr__pfet_01v8[vds] - @m.xdut.xmt2a.msky130_fd_pr__pfet_01v8[vdsat]
let m_n1 = @m.xdut.xmn1.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xmn1.msky130_fd_pr__nfet_01v8[vdsat]
let m_n2 = @m.xdut.xmn2.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xmn2.msky130_fd_pr__nfet_01v8[vdsat]
let vi_margin_pair_mv = 1000 * min(vecmin(m_p1), vecmin(m_p2))
let vi_margin_tail_mv = 1000 * min(vecmin(m_t1), vecmin(m_t2))
let vi_margin_mirror_mv = 1000 * min(vecmin(m_n1), vecmin(m_n2))
let vi_margin_mv = min(vi_margin_pair_mv, min(vi_margin_tail_mv, vi_margin_mirror_mv))

* read the supply and the node
let vi_idd_ua = -i(Vdd)[10] * 1e6
let vi_node_lo_v = vecmin(v(node))
let vi_node_hi_v = vecmax(v(node))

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
echo "vi_gm045_us = $&vi_gm045_us"
echo "vi_lin045_pct = $&vi_lin045_pct"
echo "vi_offset045_na = $&vi_offset045_na"
echo "vi_gm060_us = $&vi_gm060_us"
echo "vi_lin060_pct = $&vi_lin060_pct"
echo "vi_offset060_na = $&vi_offset060_na"
.endc
.end
