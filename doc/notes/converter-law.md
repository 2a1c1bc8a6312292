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
