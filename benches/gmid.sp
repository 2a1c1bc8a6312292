* rajvga gm/ID look-up of the three kit devices
* Each device is W = L = 8 um at |VDS| = 0.5 V with source and body on the rail.

Vdd vdd 0 {vdd}
Vgn gn 0 0
Vdn dn 0 0.5
Vdl dl 0 0.5
Vgp gp 0 {vdd}
Vdp dp 0 {vdd-0.5}
XN dn gn 0 0 sky130_fd_pr__nfet_01v8 W=8 L=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XL dl gn 0 0 sky130_fd_pr__nfet_01v8_lvt W=8 L=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XP dp gp vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

.options klu

.control
* sweep VGS, PMOS mirrored so both sweeps rise
dc vgn 0 1.2 2m
let vgs = v(gn)
let idn = -i(vdn)
let idl = -i(vdl)
let gmidn = deriv(idn) / idn
let gmidl = deriv(idl) / idl
meas dc nfet_vgs_0u1 find vgs when idn=0.1u
meas dc nfet_gmid_0u1 find gmidn when idn=0.1u
meas dc nfet_vgs_1u find vgs when idn=1u
meas dc nfet_gmid_1u find gmidn when idn=1u
meas dc nfet_vgs_4u find vgs when idn=4u
meas dc nfet_gmid_4u find gmidn when idn=4u
meas dc lvt_vgs_0u1 find vgs when idl=0.1u
meas dc lvt_gmid_0u1 find gmidl when idl=0.1u
meas dc lvt_vgs_1u find vgs when idl=1u
meas dc lvt_gmid_1u find gmidl when idl=1u
meas dc lvt_vgs_4u find vgs when idl=4u
meas dc lvt_gmid_4u find gmidl when idl=4u
let vdd_now = @vdd[dc]
let vgp_low = vdd_now - 1.6
dc vgp $&vdd_now $&vgp_low -2m
let vsg = v(vdd) - v(gp)
let idp = i(vdp)
let gmidp = abs(deriv(idp)) / idp
meas dc pfet_vsg_0u1 find vsg when idp=0.1u
meas dc pfet_gmid_0u1 find gmidp when idp=0.1u
meas dc pfet_vsg_1u find vsg when idp=1u
meas dc pfet_gmid_1u find gmidp when idp=1u
meas dc pfet_vsg_4u find vsg when idp=4u
meas dc pfet_gmid_4u find gmidp when idp=4u
.endc
.end
