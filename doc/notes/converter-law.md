# Converter law retuned on the measured squarer

With the plan's window (G = 1.2 I_C, c = 0.25, a = 0.8) the measured squarers gave about 6.5% conformity at
every corner, against a target of 4%. The squarers sit in moderate inversion and the upper devices see body
effect, so the law departs from G + I^2/4G by 5 to 6% near the top of the input.

A scan of the measured law over G, c, the B input and a showed that a larger G and a weaker upper device help.
The core now uses G = 1.6 uA (0.8 uA into the VC stack), upper devices at K/1.5, c = 0, B input 0.8 I_C and
a = 0.7 (Gm = 3.5 uS). conv_law then gives 3.1 to 3.9% over the three corners with a span of 12.6 to 13.6 dB.
The cost is a larger DC term on scd (3.2 uA), which raises the weight of the S_CD copy's errors on I_exp.

## Window at the resistor crossings

The window's half-width a = Gm x 0.2 V / I_C follows 1/R of res_high_po, so it runs from 0.60 (ff, 1.98 V,
70 C, res high) to 0.84 (ss, 1.62 V, 0 C, res low) while I_C stays fixed. At the second corner the window reaches
down to where the squarer's law flattens near zero input, and conv_err reached 6.35% there. The window was
moved by c, the extra input of squarer A, with the B input at 0.8 I_C and G at 1.6 uA.

| c | conv_err worst (corner) | conv_span lowest (corner) |
|---|---|---|
| 0 | 6.26% (ss_cold_rlow) | 11.22 dB (ff_hot_rhigh) |
| 0.05 | 5.10% (ss_cold_rlow) | 11.19 dB (ff_hot_rhigh) |
| 0.10 | 5.88% (ss_cold_rlow) | 11.13 dB (ff_hot_rhigh) |

These are `signoff sim` runs of conv_law on the schematic, before the control-current limits were added. A
scan of the core alone (ideal drive, summing nodes held) over the B input from 0.78 to 0.92 I_C and G from 1.4 to
1.8 uA found no point with both 5% and 11.5 dB at the five corners: a lower B input buys span at the cost of
error at a = 0.84, and a higher one the reverse. c = 0.05 with the B input at 0.8 I_C was kept. The span at
ff_hot_rhigh stays near 11.2 dB, which is 0.2 dB above the specification's limit and short of the 11.5 dB that
was aimed for. The extracted core adds capacitance only, so the DC figures do not move with extraction.

## Range under mismatch

At the bottom of the span I_exp is 0.18 uA at ff_hot_rhigh, the difference of S_AB and S_CD, which are both near
3.3 uA. Every squarer's output holds its input current and twice its upper device's current, so a mismatch of an
output copy, an upper device or the S_CD copy moves I_exp by a fraction of a sum about 20 times larger, and the
range moves by 0.065 dB for each nA at sab. With 10 fixed-seed samples at ff_hot_rhigh the range ran from 19.09 to
21.42 dB (nominal 20.29 dB) before the gain cells' loss was cut.

To split the spread by block, each of the 10 samples of `signoff sim signoff/rajvga.toml gain_band --corner
ff_hot_rhigh --samples 10` was rerun with the mismatch of every block but one turned off (a local
`mismatch_factor = 0` in each other subcircuit, a trace outside the project's benches, extracted core and the
other blocks from their schematics). With the gain cells as built:

| mismatch kept in | sigma at G = 1.6 uA (dB) | sigma at G = 1.2 uA (dB) |
|---|---|---|
| every block | 0.669 | 0.588 |
| rajvga_core | 0.586 | 0.287 |
| rajvga_expmir (the S_CD copy) | 0.331 | 0.106 |
| rajvga_bias (I_A and I_B) | 0.261 | 0.348 |
| rajvga_vi | 0.082 | 0.106 |

A smaller G takes the core's and the copy's shares down as expected, because I_exp rises by 1.32 times while the
DC term falls by 0.75 times. The share of I_B does not fall: I_exp moves by I_B/2G for each unit of I_B error,
and that slope grows with 1/G as fast as I_exp does. These were tried on a copy of the project, each from the
same 10 samples at ff_hot_rhigh:

| attempt | nominal (dB) | mean (dB) | sigma (dB) | worst of 10 (dB) | kept |
|---|---|---|---|---|---|
| G = 1.6 uA, as built | 21.33 | 21.17 | 0.669 | 20.13 | yes |
| G = 1.2 uA (six VC units) | 21.18 | 21.09 | 0.588 | 20.27 | no |
| G = 1.2 uA, and every I_C mirror unit of rajvga_bias at four times the area (W=8 L=20, W=8 L=16) | 20.87 | 20.77 | 0.452 | 20.10 | no |
| G = 1.6 uA, the I_C mirror units at four times the area | 21.07 | 20.93 | 0.573 | 20.21 | no |

The larger mirror units take the bias's share to 0.17 dB, but the nominal range falls by 0.27 dB at ff_hot and
ff_hot_rhigh while it rises by 0.1 to 0.2 dB at the cold corners. The law was set on the present units, and a
retune for the larger ones was not tried. The window's half-width, not the spread, sets the range there: a runs from 0.6 at ff_hot_rhigh to
0.84 at ss_cold_rlow, and conv_err at ss_cold_rlow holds a against a wider window. A smaller G also left conv_span
at ff_hot_rhigh at 11.15 dB. None of the attempts gains more than 0.14 dB at the worst sample, so the converter
is kept as it was, and the range is won back in the gain cells (see the note on the Gilbert cells). The aim of
21 dB at every sample (gain_range_mc_aim) is missed at ff_hot_rhigh: it needs about 22 dB of nominal range there,
which the window gives only once I_C follows 1/R as the control transconductor's Gm does.
