# Supply power at 1.98 V

Nearly every branch of rajvga carries a copy of ibias, ic or I_exp, so its supply current moves little with vdd
and its power rises about in proportion to the rail. The first signed-off design drew 45.4 to 48.1 uA over the five
corners, 84.1 uW at tt and 95.3 uW at ff_hot, over the 90 uW that the part is sold under (R24 in the design
review). The supply current by block at tt and the top of the span was bias 8.7 uA, vi 4.5, expmir 13.2, gain1
10.0, gain2 7.5, load 0.9 and the ibias and ic pins 2.0.

## What changed

- References at a fraction of what they set. gain1's 2.4 uA input tail now comes from a 0.4 uA reference copied
  1:6 (it was a 4 uA reference copied 1:1 into 4 uA), gain2's two 0.625 uA tails from one 0.5 uA reference, and
  the PMOS reference of rajvga_bias runs at 0.5 uA in 0.1 uA units.
- The two follower sinks of rajvga_expmir went from 3 uA to 1 uA each. With the summing-node capacitors returned
  to vdd and resized (29 and 115 pF), both mirror loops keep 63.4 deg or more over the five corners.
- gain1's output tail is 4 I_exp with degenerated sinks, and gain2 runs at 5.1 uA at the top of the span.
- The DC servo adds 0.72 uA.

## Result

The power bench at the top of the span, tm low, including the 1 uA of ibias and the 1 uA of ic that the bench
draws from vdd (`signoff run signoff/rajvga.toml`, rows power and power_rail; crossings by `signoff sim
benches/crossings/crossings.toml power --corner C --samples 0`; extracted core, the other blocks from their
schematics):

| corner | vdd | power (uW) | supply current (uA) |
|---|---|---|---|
| tt | 1.80 V | 57.9 | 32.2 |
| ss_cold | 1.62 V | 50.5 | 31.2 |
| ff_hot | 1.98 V | 65.9 | 33.3 |
| ss_cold_rlow | 1.62 V | 52.7 | 32.5 |
| ff_hot_rhigh | 1.98 V | 63.4 | 32.0 |
| ss_hot (crossing) | 1.62 V | 50.5 | 31.2 |
| ff_lowv_hot (crossing) | 1.62 V | 51.2 | 31.6 |
| ff_cold (crossing) | 1.98 V | 64.6 | 32.6 |
| sf_cold (crossing) | 1.62 V | 51.2 | 31.6 |
| fs_hot_rlow (crossing) | 1.62 V | 52.7 | 32.6 |

The worst is 65.9 uW at ff_hot, against the aim of 75 uW and the 90 uW of the project's row power_rail, and 57.9 uW
at tt, against the aim of 65 uW. The README and the datasheet give the current of every branch.
