# Transconductor headroom and offset

A pfet_01v8 pair of W=40 L=2 with W/L 2 tails ran out of tail headroom above vcref of 0.18 V at ss_cold and
1.62 V. The pair is now W=120 L=1 and the tails W/L 4, and vcref is 0.25 V, where the tails keep 97 mV above
VDSAT.

The first degeneration (4 x 110 um of res_high_po) gave 3.37 uS, because the heads and the pair's 2/gm add to
R_deg. The resistor was re-cut for Gm, now 3.5 uS with 4 x 105 um.

An lvt output mirror left an 11 nA offset from its output conductance and its low VGS. An nfet_01v8 mirror of
W=16 L=16 brings it to about 2 nA.
