* rajvga one squarer's law

* supply and reference currents
Vdd vdd 0 {vdd}
Iibias vdd ibias 1u
Iic vdd ic 1u

* squarer A swept alone, B left without input so that it matches C and D
Xbias vdd 0 ibias ic ia_unused ib_unused ivc ivi iref1 iref2 vgexp vgcd ilimhi ilimlo isv1 isv2 rajvga_bias
Xcore vdd 0 ina inb ivc sab_core scd_core rajvga_core
Xexpmir vdd 0 sab scd sab dexp vgexp vgexp vgcd vgcd rajvga_expmir
Vprobe_sab sab sab_core 0
Vprobe_scd scd scd_core 0
Iin vdd ina_s 0
Vprobe_in ina_s ina 0

* bias outputs that other leaves take, loaded by resistors
XRia ia_unused 0 0 sky130_fd_pr__res_high_po w=0.35 l=200
XRib ib_unused 0 0 sky130_fd_pr__res_high_po w=0.35 l=200
XRvi vdd ivi 0 sky130_fd_pr__res_high_po w=0.35 l=200
XRr1 iref1 0 0 sky130_fd_pr__res_high_po w=0.35 l=200
XRr2 vdd iref2 0 sky130_fd_pr__res_high_po w=0.35 l=200

.options klu

.control
set wr_singlescale
save all @m.xcore.xau1.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xcore.xau1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xcore.xad1.msky130_fd_pr__nfet_01v8_lvt[gm] @m.xcore.xad1.msky130_fd_pr__nfet_01v8_lvt[id]
dc iin 0 2.1u 0.05u

* one squarer: S_A = S_AB - S_CD / 2
let sa = i(vprobe_sab) - i(vprobe_scd) / 2
let g = sa[0]
let input = i(vprobe_in)
let ideal = g + input * input / (4 * g)
let deviation = vecmax(abs(sa / ideal - 1)) * 100
let margin = vecmin(@m.xcore.xau1.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xcore.xau1.msky130_fd_pr__nfet_01v8_lvt[vdsat]) * 1000
let gmid = @m.xcore.xad1.msky130_fd_pr__nfet_01v8_lvt[gm] / @m.xcore.xad1.msky130_fd_pr__nfet_01v8_lvt[id]
let g_ua = g * 1e6
let gmid_low = gmid[0]
let gmid_high = gmid[length(gmid) - 1]
echo "sq_g_ua = $&g_ua"
echo "sq_dev_pct = $&deviation"
echo "sq_upper_margin_mv = $&margin"
echo "sq_gmid_zero = $&gmid_low"
echo "sq_gmid_top = $&gmid_high"
let vc_zero = v(ivc)[0]
echo "sq_vc = $&vc_zero"
.endc
.end
