# Converter law retuned on the measured squarer

With the plan's window (G = 1.2 I_C, c = 0.25, a = 0.8) the measured squarers gave about 6.5% conformity at
every corner, against a target of 4%. The squarers sit in moderate inversion and the upper devices see body
effect, so the law departs from G + I^2/4G by 5 to 6% near the top of the input.

A scan of the measured law over G, c, the B input and a showed that a larger G and a weaker upper device help.
The core now uses G = 1.6 uA (0.8 uA into the VC stack), upper devices at K/1.5, c = 0, B input 0.8 I_C and
a = 0.7 (Gm = 3.5 uS). conv_law then gives 3.1 to 3.9% over the three corners with a span of 12.6 to 13.6 dB.
The cost is a larger DC term on scd (3.2 uA), which raises the weight of the S_CD copy's errors on I_exp.
