# Supply rejection

Every copy of I_exp is a PMOS on vdd whose gate line is vgexp, and the gain goes as the square of the copies'
current. Whatever part of vdd's ripple does not reach vgexp lands on the copies' VSG and moves the gain.

## What changed

The summing-node capacitors of rajvga_expmir returned to vss. Above the mirror loops' bandwidth they held sab and
scd, and with them the gate lines, still while vdd moved: vdd - vgexp carried -43.5, -29.1 and -9.3 dB of the
ripple at 100 Hz, 1 kHz and 10 kHz, 10 mV of ripple at 10 kHz moved the gain by 1.64 dB pp, and the differential
output from vdd, referred to the input, was -31.3 dB at 10 kHz in the worst of 10 samples at tt (R29 in the
design review).

- The capacitors now return to vdd (29 pF on sab, 115 pF on scd), so the summing nodes, and the gate lines that
  follow them, ride on the rail the copies stand on. mirror_pm is 63.4 deg or more over the five corners
  (`signoff run signoff/rajvga.toml`) and 63.8 deg or more at the crossings.
- The level-shift followers sit in their own p-wells in deep n-well with their bodies on their sources. With the
  body on vss, a follower passed only 1/n of its gate's ripple to its source.
- The remaining feed-through rode on the output offset, which the DC servo now removes (see the note on the DC
  servo).

`signoff run signoff/rajvga.toml` now gives, at the top of the span:

- supply_rej_mc: the differential output from 1 V on vdd over the differential gain is -70.2 dB or lower from
  100 Hz to 10 kHz, worst of 10 samples at tt (sample 3); the limit is -60 dB.
- gain_vdd_sens: 10 mV of ripple at 100 Hz or 10 kHz moves the gain by 0.047 dB pp at tt and 0.027 to 0.045 dB at
  the other four corners (200 mVpp out, 1 kHz tone); the limit is 0.05 dB.

The design bench supply_gate (`signoff sim signoff/rajvga.toml supply_gate --corner tt --samples 0`) gives
vdd - vgexp at -45.2, -45.1 and -42.3 dB at 100 Hz, 1 kHz and 10 kHz at the top of the span, and -43.0, -42.7 and
-34.4 dB at the bottom.

## Over the span and at the crossings

The row binds the top of the span. vdd_ripple takes the control point as a parameter, and at tt
(`signoff sim signoff/rajvga.toml vdd_ripple --corner tt --samples 0 --at vcpoint=-0.2,0`) the gain moves by
0.114 dB pp at the bottom of the span (0.052 dB at 100 Hz, 0.114 dB at 10 kHz) and 0.068 dB at the middle. At
the top, at the crossings (`signoff sim benches/crossings/crossings.toml vdd_ripple --corner C --samples 0`), it
is 0.073 dB at ss_hot and 0.057 dB at ff_lowv_hot, and 0.023 to 0.050 dB at the other three.

I_exp is the difference of S_AB and the copy of S_CD, each about 3.3 uA, and it is 0.16 uA at the bottom of the
span, so any part of vdd that reaches the two sums differently is multiplied by about 20 in I_exp there. Two
parts were found, each by the gain swing that supply_gate estimates from the gate ripple and the copies' gm/ID:

- At 100 Hz, the squarers' drains ride on sab and scd, which follow vdd, and the two sums do not move alike.
- At 10 kHz, the S_CD copy passes the squarers' ripple through the scd loop, whose bandwidth is not far above
  10 kHz, so what the copy puts into sab arrives late against S_AB's own, and the sab loop passes the difference
  to vgexp. A faster scd loop or a slower sab loop makes it smaller.

These were tried on a copy of the cells, each by supply_gate at tt (estimated gain swing at the bottom of the
span, in dB pp for 10 mV; the as-built estimate is 0.115 dB, the measured swing 0.114 dB):

| attempt | bottom, 100 Hz gate ripple (dB) | bottom, 10 kHz gate ripple (dB) | estimate (dB) | kept |
|---|---|---|---|---|
| as built | -43.0 | -34.4 | 0.115 | yes |
| 2 pF MIM from each PMOS mirror gate line of rajvga_bias (pref, pic) to vdd | -43.0 | -34.4 | 0.115 | no: no change |
| scd capacitor halved to 57 pF, the loops closer in speed | -43.0 | -39.2 | 0.066 | no: the scd loop keeps 48.7 deg at ss_cold_rlow (mirror_loop, five corners) |
| sab capacitor to 44 pF and scd to 57 pF | -43.0 | -40.2 | 0.059 | no: the same margin |
| rajvga_bias's PMOS mirrors at L=20 | -40.4 | -29.8 | 0.197 | no |
| the pref mirrors alone at L=20 | -46.5 | -30.1 | 0.190 | no |
| NMOS cascodes between the core and the summing nodes, gate from an ideal 1.45 V (a diagnostic, not a design) | -51.9 | -40.9 | 0.055 | no: shows the way, needs a bias |

The cascodes keep the squarers' drains still while the summing nodes follow vdd, which takes the 100 Hz part
away. A real cascode bias would have to sit in a window of about 0.15 V at ss_cold and 1.62 V, between the
squarers' headroom and the summing node's level, and the core is drawn, so the change is left for the next step
with the case in `signoff/pending`.
