* rajvga_core law over the input window
.param icore = 1u cwin = 0.05 awin = 0.7 binput = 0.8

* supply and the VC stack, G = 2 I(ivc)
Vdd vdd 0 {vdd}
Iivc vdd ivc 0.8u

* squarer A takes (1 + cwin) I_C plus the window's share of x, B takes binput I_C
Vx x 0 0
Iina vdd ina {(1 + cwin) * icore}
Gina vdd ina x 0 {awin * icore / 0.2}
Iinb vdd inb {binput * icore}

* summing nodes held where the output mirror holds them at mid-span
Vsab sab 0 {vdd - 0.59}
Vscd scd 0 {vdd - 0.57}

Xcore vdd 0 ina inb ivc sab scd rajvga_core

.options klu

.control
set wr_singlescale

* x over the window in 21 steps
dc vx -0.2 0.2 0.02
let isab = -i(vsab)
let iscd = -i(vscd)
wrdata core.txt isab iscd
.endc
.end
