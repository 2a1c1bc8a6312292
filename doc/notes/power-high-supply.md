# Supply power at 1.98 V

Nearly every branch of rajvga carries a copy of ibias, ic or I_exp, so its supply current moves little with vdd
(45.4 to 48.1 uA over the five corners) and its power rises about in proportion to the rail. The power bench at the top of the span (`signoff sim signoff/rajvga.toml power
--corner C --samples 0`, extracted core, other blocks from their schematics) gives these figures.

| corner | vdd | power (uW) | supply current (uA) |
|---|---|---|---|
| tt | 1.80 V | 84.1 | 46.7 |
| ss_cold | 1.62 V | 73.5 | 45.4 |
| ss_cold_rlow | 1.62 V | 76.5 | 47.2 |
| ff_hot | 1.98 V | 95.3 | 48.1 |
| ff_hot_rhigh | 1.98 V | 91.9 | 46.4 |

The specification's power row binds tt, 1.8 V and the top of the span, where it is met. Scaled to 1.98 V, the
current at tt alone gives 92.5 uW, so the miss at the fast corners comes from the rail more than from the
process. The figures include the 1 uA of ibias and the 1 uA of ic that the bench draws from vdd, 4.0 uW at
1.98 V.

To hold 90 uW at 1.98 V, the supply current must stay under 45.5 uA, 2.6 uA less than at ff_hot. No change has
been tried yet. A change to the bias or the followers moves every figure of the converter and the gain law, the
test program's limits and the records, so it needs the whole `signoff run` and a new set of datasheet figures.
The case stands in `signoff/pending`.
