# rajvga datasheet

rajvga is a variable-gain amplifier for the automatic gain control (AGC) of a hearing instrument, on SKY130. Its
gain in dB follows the control voltage vc in a straight line over a span of more than 20 dB, and it draws 84.1 uW
at 1.8 V. The exponential comes from MOS square law in saturation, after "Current-mode pseudo-exponential circuit
with tunable input range" (C.-C. Chang and S.-I. Liu, Electronics Letters, 2000, eqns. 3 to 5). A
source-degenerated transconductor turns vc - vcref into a current I_i. Four squarers form
I_C^2/4G + (I_C + I_i)^2/4G less their DC term, which approximates (I_C^2/2G) exp(I_i/I_C), and a level-shifted
mirror delivers it as I_exp. I_exp sets the tails of two cascaded Gilbert gain cells, whose current gains are
each I_exp/I_ref, so the gain in dB is twice that of the converter. A transmission-gate test mux opens the output
in test mode and routes a 1:1 copy of I_exp to a pad, which the production test program reads.

```
 vc, vcref --> [vi] --I_i--+                              +--> gain1 tail (PMOS copy)
                           v                              |
 ic ------> [bias] --I_C, 0.8 I_C--> [core] --sab, scd--> [expmir] --vgexp--+--> gain2 tail (NMOS mirror)
 ibias ---> [bias] --bias currents to every block                          +--> [tmux] cascoded copy --> tpad
 inp, inn --> [gain1] --R_int--> [gain2] --> [load] --> [tmux] --> outp, outn             tm --> [tmux]
```

Every figure below names the run that made it. Unless the text says otherwise, rajvga_core is simulated from its
extracted layout (capacitance only) and the other seven blocks from their schematics, with junction areas and
estimated wire loads. The corners are these.

| corner | process | vdd | temperature | res_high_po and MIM |
|---|---|---|---|---|
| tt | tt | 1.80 V | 27 C | typical |
| ss_cold | ss | 1.62 V | 0 C | high |
| ff_hot | ff | 1.98 V | 70 C | low |
| ss_cold_rlow | ss | 1.62 V | 0 C | low |
| ff_hot_rhigh | ff | 1.98 V | 70 C | high |

## Pins

| pin | direction | function and level |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V, 0 to 70 C |
| inp, inn | input | Differential audio input to gate pairs. Common mode 0.6 to 0.75 V. The benches drive it from 1 kOhm a side |
| outp, outn | output | Differential output from 640 kOhm loads through the test mux. Drive a capacitive load only, 1 pF a side in the benches. Common mode over the span: 0.90 to 0.93 V (tt), 0.82 to 0.86 V (ss_cold), 0.98 to 1.00 V (ff_hot), 0.82 to 0.88 V (ss_cold_rlow), 0.97 to 0.98 V (ff_hot_rhigh) |
| vc | input | Control voltage, anywhere from 0 V to vdd. The span is vc - vcref from -0.20 to +0.20 V at I_C = 1.0 uA, and from -0.12 to +0.12 V at 0.6 uA. The benches drive it from 10 kOhm |
| vcref | input | Control reference, 0.25 V, from 10 kOhm in the benches |
| ibias | current input | 1.0 uA into the pin from the chip's reference. It sets G and every bias current |
| ic | current input | I_C into the pin, 1.0 uA nominal. 0.6 uA is the second value, which narrows the span to +-0.12 V |
| tm | logic input | 1.8 V logic, high for test mode. A weak pull-down (about 0.3 uA at tm high) gives normal mode when tm floats |
| tpad | current output | In test mode it sources the copy of I_exp, 0.16 to 0.72 uA over the span at 1.0 uA and tt, into a tester that holds the pad anywhere from 0 to 1.0 V. In normal mode the copy is switched off |

The output common mode comes from the schematic operating point of each corner. At 1.0 V of input common mode at
ss_cold and 1.62 V, gain1's input pair runs out of VDS and 6.4 dB of gain is lost, so keep the input common mode
within 0.6 to 0.75 V.

## Electrical characteristics

These are the specification's rows. The figures come from `signoff run signoff/rajvga.toml`, and each row gives
its worst figure over the five corners and where it falls. The mismatch rows are 10 fixed-seed samples at tt.

| row | condition | limit | worst | at | from |
|---|---|---|---|---|---|
| conv_err | converter against its fitted exponential, I_C = 1.0 uA | at most 6% | 5.22% | ss_cold_rlow | extracted core |
| conv_span | converter output over the span | at least 11 dB | 11.20 dB | ff_hot_rhigh | extracted core |
| gain_range | gain at 1 kHz over the span | at least 20 dB | 20.99 dB | ff_hot_rhigh | transistors |
| gain_lin | gain in dB against its best-fit line in vc | at most 1.2 dB | 0.97 dB | ss_cold_rlow | transistors |
| power | tt, 1.8 V, top of the span, tm low | at most 90 uW | 84.1 uW | tt | transistors |
| noise | input-referred, 100 Hz to 10 kHz, top of the span, .noise | at most 30 uVrms | 23.3 uVrms | ff_hot_rhigh | transistors |
| thd | top of the span, 200 mVpp differential out, 1 kHz | at most -40 dB | -88.0 dB | ff_hot | transistors |
| pad_err | pad current against I_exp over the span, tpad 0, 0.5 and 1.0 V | at most 3% | 0.074% | ff_hot | transistors |
| function | whole circuit in transient, output level change over the span | at least 20 dB | 20.99 dB | ff_hot_rhigh | transistors |
| mirror_pm | phase margin of the converter's level-shift loops | at least 60 deg | 68.8 deg | ss_cold_rlow | transistors |
| pad_pm | phase margin of the pad-cascode loop, test mode | at least 60 deg | 72.2 deg | ff_hot | transistors |
| model_err | model against the transistor chain over the span | at most 0.5 dB | 0.033 dB | tt | model |
| model_range | gain range of the model over the span | at least 20 dB | 21.00 dB | ff_hot_rhigh | model |
| conv_err_mc | conv_err, worst of 10 samples | at most 6% | 5.00% | tt | extracted core |
| gain_lin_mc | gain_lin, worst of 10 samples | at most 1.2 dB | 0.86 dB | tt | transistors |
| thd_mc | thd, worst of 10 samples | at most -40 dB | -71.4 dB | tt | transistors |
| pad_err_mc | pad_err, worst of 10 samples | at most 3% | 0.67% | tt | transistors |
| gain_range_24 | stretch | at least 24 dB | 20.99 dB | ff_hot_rhigh | transistors, missed at ss_cold and ff_hot_rhigh |
| thd_50 | stretch | at most -50 dB | -88.0 dB | ff_hot | transistors |

"Transistors" means the extracted core with the other blocks from their schematics. The model rows come from the
model bench, whose parameters are fitted to block simulations at the same corner (see Model, below). The README
gives every row at every corner.

The project holds its own rows beside them, from the same run.

| row | condition | limit | worst | at |
|---|---|---|---|---|
| mirror_copy | I_exp master against S_AB - S_CD, 1.0 and 0.6 uA | at most 2% | 1.62% | ff_hot |
| two_ic_curve | converter against 2b^2 exp(x/b) at 1.0 and 0.6 uA | at most 6% | 5.99% | ss_cold_rlow |
| rail_monotonic | largest fall of the gain as vc rises from 0 V to vdd | at most 0.05 dB | 4.1e-6 dB | ff_hot |
| thd_bottom | bottom of the span, 200 mVpp out | at most -40 dB | -45.3 dB | ss_cold_rlow |
| thd_middle | middle of the span, 200 mVpp out | at most -40 dB | -69.8 dB | ss_cold_rlow |
| thd_mc_rlow | thd, worst of 10 samples at ss_cold_rlow | at most -40 dB | -70.0 dB | ss_cold_rlow |
| powerup_normal, powerup_test | loops' distance from their operating point 1 ms after a 10 us supply ramp | at most 1 mV | 0.063 mV | ff_hot |
| testprog_slope | test program's slope on the pad against the fit on I_exp | at most 6.9% | 0.018% | ff_hot |
| testprog_intercept | the same for the intercept | at most 3.1% | 0.056% | ff_hot |
| testprog_err | the same for the conformity | at most 8.8 points | 0.0018 points | ff_hot |

## Gain

The gain at 1 kHz, from chain_tran in `signoff run signoff/rajvga.toml`, is this at the bottom, middle and top of
the span at I_C = 1.0 uA.

| corner | bottom, -0.20 V (dB) | middle, 0 V (dB) | top, +0.20 V (dB) | range (dB) |
|---|---|---|---|---|
| tt | 1.3 | 14.3 | 25.5 | 24.25 |
| ss_cold | 2.0 | 14.3 | 25.0 | 22.97 |
| ff_hot | 0.1 | 13.9 | 26.2 | 26.02 |
| ss_cold_rlow | -1.6 | 13.0 | 26.2 | 27.82 |
| ff_hot_rhigh | 4.0 | 15.2 | 25.0 | 20.99 |

The slope of the gain follows 1/R of res_high_po through the transconductor, so the range is widest with low
resistors and narrowest with high ones. The absolute gain also moves with temperature through the input pairs'
gm. An AGC loop only needs the gain to rise with vc, so it takes up both.

![Gain against vc at the five corners](plots/gain_corners.png)

The plot comes from `make plots`, which runs `signoff sim signoff/rajvga.toml gain_law --corner C --samples 0` at
the five corners, then `doc/plots/plot_chain.py`.

### Gain over the whole control rail

Beyond the span, rajvga_vi limits the control current near +-I_C, so the gain keeps moving in the same direction,
more slowly, and never turns back. An AGC loop that runs vc to either rail therefore cannot lock there. The record
`doc/records/model_rail_tt.txt` (`make model-rail`, tt) holds the transistor chain's AC gain and the model's at 101
points from vc = 0 V to vdd.

| vc - vcref (V) | -0.25 (vc = 0 V) | -0.196 | +0.002 | +0.20 | +0.29 | +0.47 | +1.55 (vc = vdd) |
|---|---|---|---|---|---|---|---|
| transistors (dB) | -0.34 | 1.50 | 14.39 | 25.55 | 29.47 | 30.25 | 31.12 |
| model (dB) | beyond its limits | 1.53 | 14.38 | 25.58 | 29.63 | beyond its limits | beyond its limits |

The row rail_monotonic holds the gain's largest fall as vc rises over the rail at both values of I_C, at most
4.1e-6 dB over the five corners (gain_rail, `signoff run signoff/rajvga.toml`).

## Largest clean output

The largest differential output with THD at or under -40 dB, at 1 kHz, is this. It comes from transistors, from
`signoff sim signoff/rajvga.toml thd_level --corner C --at vcpoint=-0.2,0,0.2 --samples 0`, which sweeps the
output from 50 mVpp to 2 Vpp. At ff_hot and the top of the span the sweep stays under -40 dB up to its last level.

| corner | bottom (Vpp) | middle (Vpp) | top (Vpp) |
|---|---|---|---|
| tt | 0.42 | 1.24 | 1.81 |
| ss_cold | 0.51 | 1.31 | 1.55 |
| ff_hot | 0.33 | 1.07 | at least 1.96 |
| ss_cold_rlow | 0.25 | 0.94 | 1.82 |
| ff_hot_rhigh | 0.59 | 1.34 | 1.70 |

The clean level falls toward the bottom of the span because the cells' tails are smallest there. It stays above
the AGC's regulated 200 mVpp at every corner.

## THD

At the top of the span and 200 mVpp out, THD is -88.0 dB or better over the five corners (thd row). At the bottom
and middle of the span it is -45.3 and -69.8 dB or better (thd_bottom and thd_middle, worst at ss_cold_rlow).

![THD against output level at tt](plots/thd_level.png)

The plot comes from `make plots`, which runs thd_level at tt (`--at vcpoint=-0.2,0,0.2`), then
`doc/plots/plot_chain.py`.

## Noise

The input-referred noise at the top of the span, from 100 Hz to 10 kHz by .noise, is 18.8 uVrms at tt, 19.7 at
ss_cold, 18.1 at ff_hot, 15.2 at ss_cold_rlow and 23.3 at ff_hot_rhigh (noise row, `signoff run
signoff/rajvga.toml`). Spot densities from `signoff sim signoff/rajvga.toml noise_density --corner C --samples 0`
are these.

| corner | 100 Hz (nV/rtHz) | 1 kHz (nV/rtHz) | 10 kHz (nV/rtHz) | 100 Hz to 10 kHz (uVrms) |
|---|---|---|---|---|
| tt | 298.7 | 196.0 | 184.6 | 18.84 |
| ss_cold | 325.8 | 205.6 | 191.9 | 19.67 |
| ff_hot_rhigh | 347.3 | 240.8 | 229.5 | 23.30 |

gain1 sets most of it. The model gives gain1 163.9 nV/rtHz white with a flicker corner at 143 Hz, and
gain2 388.5 nV/rtHz with its corner at 251 Hz, referred to its own input (`make model-noise`, tt).

![Input noise density](plots/noise_density.png)

The plot comes from `make plots`, which runs noise_density at tt, ss_cold and ff_hot_rhigh, then
`doc/plots/plot_chain.py`.

## Power

| corner | vdd | power at the top of the span (uW) | supply current (uA) |
|---|---|---|---|
| tt | 1.80 V | 84.1 | 46.7 |
| ss_cold | 1.62 V | 73.5 | 45.4 |
| ss_cold_rlow | 1.62 V | 76.5 | 47.2 |
| ff_hot | 1.98 V | 95.3 | 48.1 |
| ff_hot_rhigh | 1.98 V | 91.9 | 46.4 |

The figure at tt is the power row of `signoff run signoff/rajvga.toml`, and the others come from `signoff sim
signoff/rajvga.toml power --corner C --samples 0`. Each includes the 1 uA of ibias and the 1 uA of ic that the
bench draws from vdd. The specification binds power at tt, 1.8 V and the top of the span, where it is met. At
1.98 V the draw is above 90 uW, and `signoff/pending` lists it. The powerup runs give an idle supply current of
38.1 to 40.0 uA over the five corners.

## Settling

Fast settling is the reason the converter works in saturation rather than in weak inversion, whose devices
settle slowly at these currents. The gain settles to within 0.5 dB of its final value after a full-span step of
vc (1 us edges, -0.20 to +0.20 V and back) in these times. They come from transistors, by `make settle`, which
runs `signoff sim signoff/rajvga.toml vc_step --corner tt,ss_cold --samples 0`.

| corner | step up (us) | step down (us) |
|---|---|---|
| tt | 13.3 | 26.2 |
| ss_cold | 13.2 | 26.6 |

The step down, toward low gain, takes about twice as long as the step up, and neither moves by more than 0.4 us
between the two corners.

## Converter and its two values of I_C

I_C sets the converter's input range. At 1.0 uA the span is +-0.20 V and at 0.6 uA it is +-0.12 V, so the gain's
slope in dB/V rises as I_C falls. The converter's curve, as 4G I_exp with G = S_CD/2, is compared with
2b^2 exp((I_i - x0)/b), fitted at each I_C. The worst error is 5.99% (ss_cold_rlow, 0.6 uA) and 4.08% at tt
(row two_ic_curve, conv_law, `signoff run signoff/rajvga.toml`). b is 0.88 to 0.93 I_C at 1.0 uA and 0.94 to
1.01 I_C at 0.6 uA. The note "Converter curve at two values of I_C" gives the mapping and every corner.

![Converter at two values of I_C](plots/converter_two_ic.png)

The plot comes from `make converter_plot`, which runs `signoff sim signoff/rajvga.toml conv_law --corner tt
--samples 0`, then `doc/plots/plot_converter.py`.

## Test mode

With tm high, the test mux opens the signal path and routes a cascoded 1:1 copy of I_exp to tpad. A small loop
holds the copy's drain at the I_exp master's drain, so the pad current stays within 0.074% of I_exp over the five
corners and within 0.67% under mismatch, for tpad anywhere from 0 to 1.0 V (pad_err, pad_err_mc). The production
tester steps vc over the span, reads tpad at each step, and passes the table to the test program
(`python3 -m testprog`), which fits slope, intercept and conformity and judges the part. The guide "Production
test program" gives its step plan, its limits and its data file. On the testpad bench's pad current at tt
(`signoff sim signoff/rajvga.toml testprog --corner tt --samples 0`) it reads 33.63 dB/V, 0.3488 uA at vcref and
4.29% conformity.

## Model

The Python model in `model/` reads like the gain law. The transconductor gives I_i = Gm (vc - vcref - V_os)
between its control limits. Each squarer gives G + I^2 (1 + I/I_theta)/4G, squarer A takes alpha I_C + I_i and
squarer B beta I_C, and the master copies their difference with a small error. Each cell's gain in dB is a
quadratic in 20 log10(I_exp/I_0). The noise of each cell is white with a flicker corner, and each cell's input
pair has its own large-signal law for the clean output level. Every parameter is fitted to simulations of the
blocks at the same corner, never to the whole chain's gain. The model bench (`signoff sim signoff/rajvga.toml
model --corner C --samples 0`) then compares the model with the transistor chain's AC gain at 21 points over the
span.

| corner | model_err (dB) | model_range (dB) | chain range (dB) | Gm (uS) |
|---|---|---|---|---|
| tt | 0.033 | 24.25 | 24.25 | 3.52 |
| ss_cold | 0.022 | 22.93 | 22.97 | 3.26 |
| ff_hot | 0.030 | 26.05 | 26.02 | 3.84 |
| ss_cold_rlow | 0.020 | 27.85 | 27.82 | 4.18 |
| ff_hot_rhigh | 0.019 | 21.00 | 20.99 | 2.99 |

The model is valid between the control limits (vc - vcref from -0.232 to +0.29 V at tt), where it is within
0.17 dB of the transistors over the whole rail record. Beyond the limits the transistor gain flattens and the
model's does not, and the rail record marks those points invalid. Its THD and clean-level law is valid up to the
clean level. It holds only the input pairs' law, so at tt it gives 0.43, 1.25 and 2.47 Vpp at the bottom, middle
and top, against 0.42, 1.24 and 1.81 Vpp from transistors, and misses whatever else limits the swing at the top
(`make model-clean`). Its noise at the top of the span is 18.79 uVrms against 18.84 uVrms from the chain's .noise
at tt (`make model-noise`).

## Layout

![Layout of rajvga_core](plots/core_layout.png)

Only the converter core, rajvga_core, is drawn. It is 141.5 by 77.7 um (10,998 um2), with its squarer pairs in
common centroid, and `signoff run signoff/rajvga_core.toml` finds zero DRC errors and an LVS match. The plot comes
from `doc/plots/core_layout.py`.

## What is not covered

- Only rajvga_core is drawn. The other blocks are schematics with estimated wire loads, so the area of the whole
  IP is not known, and no figure comes from a fully extracted layout. The core's extraction holds capacitance
  only.
- Power at 1.98 V is 91.9 to 95.3 uW, above 90 uW. The specification binds power at tt only.
- gain_lin under mismatch at ss_cold_rlow reaches 1.42 dB in one of 10 samples. The locked mismatch rows are run
  at tt only.
- At fs, 1.62 V, 70 C with low resistors (a crossing run outside CI), mirror_copy reaches 3.54% at the bottom of
  the span at 0.6 uA.
- At 1.0 V of input common mode, at ss_cold, gain1 loses 6.4 dB of gain.
- The converter's aim of 5% and 11.5 dB at every corner is missed by a little (5.22% and 11.20 dB), inside the
  specification's limits.
- Bandwidth, input impedance, PSRR, CMRR, slew rate and ESD were not simulated. The output was only run into
  1 pF a side.
- The model does not cover the gain beyond the control limits, nor distortion above the clean level.

`signoff/pending` lists the second to the sixth of these with their reasons.
