# rajvga

rajvga is a dB-linear variable-gain amplifier for the automatic gain control of a hearing-instrument chip on
SKY130. It gives more than 20 dB of gain range, linear in decibels, in about 84 uW on a 1.62 to 1.98 V rail
between 0 and 70 C. Every block is transistors from the kit's nfet_01v8, nfet_01v8_lvt, pfet_01v8 and
pfet_01v8_lvt, with res_high_po resistors and cap_mim_m3_1 capacitors.

The exponential comes from MOS square law in saturation, after "Current-mode pseudo-exponential circuit with
tunable input range" (C.-C. Chang and S.-I. Liu, Electronics Letters, 2000, eqns. 3 to 5). Four Bult-Wallinga
squarers form I_C^2/4G + (I_C + I_i)^2/4G, which approximates (I_C^2/2G) exp(I_i/I_C), and two Gilbert gain
cells square that current ratio again, so the gain in dB is twice the converter's.

```
 vc, vcref --> [vi] --I_i--+                              +--> gain1 tail (PMOS copy)
                           v                              |
 ic ------> [bias] --I_C, 0.8 I_C--> [core] --sab, scd--> [expmir] --vgexp--+--> gain2 tail (NMOS mirror)
 ibias ---> [bias] --bias currents to every block                          +--> [tmux] cascoded copy --> tpad
 inp, inn --> [gain1] --R_int--> [gain2] --> [load] --> [tmux] --> outp, outn             tm --> [tmux]
```

## How it works

rajvga_vi turns vc - vcref into I_i = Gm (vc - vcref) with a source-degenerated PMOS pair, Gm = 3.5 uS at tt.
Squarer A of rajvga_core takes 1.05 I_C + I_i and squarer B takes 0.8 I_C, and they sum on sab. Squarers C and D
take no input and sum on scd, where they carry the DC term 2G. G is 1.6 uA, set by a replica stack that
rajvga_bias feeds from ibias, so G stays fixed when I_C moves. The squarers' upper devices are sized K/1.5
against the lower ones, which cancels most of their body effect. The B input and the window centre (0.05 I_C
more into squarer A) were set on the measured law at the five corners, because the window's half-width follows
1/R of res_high_po and runs from about 0.6 to 0.84 over the resistor corners.

rajvga_vi also limits its own output near +I_C and -I_C. Twelfth slices of each side of the pair compare I_i with
shares of I_C from rajvga_bias and feed the excess back, so the gain never falls as vc rises, nor rises as vc
falls, anywhere from 0 V to vdd, and the AGC needs no clamp on vc.

rajvga_expmir holds sab and scd about 0.4 to 0.6 V below the rail with two level-shifted PMOS masters. An lvt
source follower from each summing node drives its master's gate. The S_CD master copies 2G into sab through a
cascode that holds the copy at its master's VSD, and the I_exp master supplies the rest, I_exp = S_AB - S_CD,
through a cascode of its own. I_exp runs from about 0.16 uA to 0.72 uA over the span at tt. Its gate line vgexp
feeds the output tails of both Gilbert cells and the pad copy. MIM capacitors on sab (14 pF) and scd (68 pF) set
each loop's dominant pole.

Each Gilbert cell is a source-degenerated input pair with a reference tail, diodes in weak inversion, and an
output pair of the diodes' device and current density whose tail copies I_exp. Its voltage gain is
(I_tail/I_ref) R_L/(I_ref R_S + b), where b = I_ref/gm of the input devices, so the gain follows I_exp/I_ref
with ratios of like devices and a linear input range of about I_ref R_S. gain1 drives 300 kOhm interstage loads,
and gain2 drives the 640 kOhm loads of rajvga_load. DC sinks (gain1) and sources (gain2) of the tail's size take
the output pairs' bias out of the loads, so the output common mode stays put over the span. rajvga_tmux passes
the outputs through transmission gates in normal mode. With tm high it opens them and routes a cascoded 1:1 copy
of I_exp to tpad. A small loop holds the copy's drain at the I_exp master's drain.

## Ports

| port | function |
|---|---|
| vdd, vss | 1.62 to 1.98 V rail |
| inp, inn | Differential audio input, common mode 0.6 to 0.75 V, 1 kOhm source a side |
| outp, outn | Differential output, 1 pF a side. The common mode over the span is 0.90 to 0.93 V at tt, 0.82 to 0.86 V at ss_cold, 0.98 to 1.00 V at ff_hot, 0.82 to 0.88 V at ss_cold_rlow and 0.97 to 0.98 V at ff_hot_rhigh (schematic operating point, extracted core) |
| vc | Control voltage, anywhere from 0 V to vdd. The control span is vc - vcref from -0.20 to +0.20 V at I_C = 1.0 uA, and from -0.12 to +0.12 V at 0.6 uA. Beyond the span the control current is limited near +-I_C, and the gain keeps moving in the same direction, more slowly |
| vcref | Control reference, fixed at 0.25 V |
| ibias | 1.0 uA into the pin from the chip's reference |
| ic | I_C into the pin, 1.0 uA nominal, 0.6 uA as the second value |
| tm | 1.8 V logic input, high for test mode. A floating tm gives normal mode |
| tpad | Sources the copy of I_exp in test mode, held at 0 to 1.0 V by the tester |

vcref was set at 0.25 V from vi_sweep at ss_cold and 1.62 V, where the tails then keep 97 mV above VDSAT over
the span. At 1.0 V of input common mode and ss_cold, gain1's input pair runs out of VDS, which `signoff/pending`
lists.

## Results

All figures come from `signoff run signoff/rajvga.toml`. rajvga_core is simulated from its extracted layout
(capacitance only) in every bench, and the other blocks from their schematics. Corners are tt (1.8 V, 27 C),
ss_cold (ss, 1.62 V, 0 C, res and cap high), ff_hot (ff, 1.98 V, 70 C, res and cap low), and the two resistor
crossings ss_cold_rlow (ss, 1.62 V, 0 C, res and cap low) and ff_hot_rhigh (ff, 1.98 V, 70 C, res and cap high).
The mismatch rows are 10 fixed-seed samples at tt, and thd_mc_rlow 10 samples at ss_cold_rlow.

| row | limit | tt | ss_cold | ff_hot | ss_cold_rlow | ff_hot_rhigh | status |
|---|---|---|---|---|---|---|---|
| function_tt, function: chain_tran range (dB) | at least 20 | 24.25 | 22.97 | 26.02 | 27.82 | 20.99 | met |
| conv_span, extracted core (dB) | at least 11 | 13.08 | 12.54 | 13.82 | 15.13 | 11.20 | met |
| conv_err, extracted core (%) | at most 6 | 4.29 | 3.81 | 4.59 | 5.22 | 3.22 | met |
| gain_range (dB) | at least 20 | 24.25 | 22.97 | 26.02 | 27.82 | 20.99 | met |
| gain_lin (dB) | at most 1.2 | 0.80 | 0.69 | 0.85 | 0.97 | 0.59 | met |
| power (uW), tt only | at most 90 | 84.1 | | | | | met |
| noise, 100 Hz to 10 kHz (uVrms) | at most 30 | 18.8 | 19.7 | 18.1 | 15.2 | 23.3 | met |
| thd (dB) | at most -40 | -89.8 | -96.4 | -88.0 | -88.3 | -91.9 | met |
| pad_err (%) | at most 3 | 0.047 | 0.024 | 0.074 | 0.025 | 0.070 | met |
| mirror_pm (deg) | at least 60 | 72.8 | 74.9 | 70.4 | 68.8 | 76.0 | met |
| pad_pm (deg) | at least 60 | 72.7 | 73.5 | 72.2 | 73.3 | 72.5 | met |
| conv_err_mc, worst of 10 (%) | at most 6 | 5.00 | | | | | met |
| gain_lin_mc, worst of 10 (dB) | at most 1.2 | 0.86 | | | | | met |
| thd_mc, worst of 10 (dB) | at most -40 | -71.4 | | | | | met |
| pad_err_mc, worst of 10 (%) | at most 3 | 0.67 | | | | | met |
| gain_range_24, stretch (dB) | at least 24 | 24.25 | 22.97 | 26.02 | 27.82 | 20.99 | missed at ss_cold and ff_hot_rhigh |
| thd_50, stretch (dB) | at most -50 | -89.8 | -96.4 | -88.0 | -88.3 | -91.9 | met |
| model_err, model against transistors (dB) | at most 0.5 | 0.033 | 0.022 | 0.030 | 0.020 | 0.019 | met |
| model_range, model (dB) | at least 20 | 24.25 | 22.93 | 26.05 | 27.85 | 21.00 | met |
| mirror_copy, project's own (%) | at most 2 | 0.50 | 0.33 | 1.62 | 0.41 | 1.14 | met |
| two_ic_curve, project's own, extracted core (%) | at most 6 | 4.08 | 3.88 | 4.41 | 5.99 | 3.09 | met |
| rail_monotonic, project's own (dB) | at most 0.05 | 2.0e-6 | 3.2e-6 | 4.1e-6 | 6.3e-7 | 3.2e-6 | met |
| thd_bottom, project's own (dB) | at most -40 | -54.9 | -58.9 | -50.4 | -45.3 | -62.7 | met |
| thd_middle, project's own (dB) | at most -40 | -75.1 | -80.1 | -72.1 | -69.8 | -79.7 | met |
| thd_mc_rlow, project's own, worst of 10 (dB) | at most -40 | | | | -70.0 | | met |
| powerup_normal, project's own (mV) | at most 1 | 0.0018 | 0.0004 | 0.063 | 0.0002 | 0.015 | met |
| powerup_test, project's own (mV) | at most 1 | 0.0014 | 0.0002 | 0.062 | 0.00001 | 0.015 | met |
| testprog_slope, project's own (%) | at most 6.9 | 0.012 | 0.0066 | 0.018 | 0.0066 | 0.017 | met |
| testprog_intercept, project's own (%) | at most 3.1 | 0.036 | 0.017 | 0.056 | 0.017 | 0.056 | met |
| testprog_err, project's own (points) | at most 8.8 | 0.0008 | 0.0005 | 0.0018 | 0.0008 | 0.0012 | met |

mirror_copy is the I_exp master against S_AB - S_CD, worst of I_C = 1.0 uA over +-0.20 V and 0.6 uA over
+-0.12 V. rail_monotonic is the largest fall of the gain as vc rises from 0 V to vdd at both values of I_C.
thd_bottom and thd_middle are 200 mVpp out at the bottom and middle of the span. two_ic_curve is the
converter's curve, as 4G I_exp, against 2b^2 exp((I_i - x0)/b) fitted at each value of I_C, worst of the two (the
note "Converter curve at two values of I_C" gives the mapping). The testprog rows run the production test program
on the testpad bench's pad current and hold its slope, intercept and conformity to the same fit on the I_exp
master. model_err and model_range come from the model bench, which fits the model's parameters to simulations of
the blocks at the same corner and then compares it with the whole chain's AC gain over the span. The powerup rows are the
largest distance of the loops' nodes from their operating point 1 ms after a 10 us supply ramp, with tm low
and high. The same runs give an idle supply current of 38.1 to 40.0 uA.

The absolute gain moves with the resistor corner and, through the input pairs' gm, a little with temperature.
From chain_tran in the same run, it is 1.3, 14.3 and 25.5 dB at the bottom, middle and top of the span at tt,
2.0, 14.3 and 25.0 dB at ss_cold, 0.1, 13.9 and 26.2 dB at ff_hot, -1.6, 13.0 and 26.2 dB at ss_cold_rlow,
and 4.0, 15.2 and 25.0 dB at ff_hot_rhigh.

The specification binds power at tt alone. At 1.98 V the draw at the top of the span is 95.3 uW at ff_hot and
91.9 uW at ff_hot_rhigh (`signoff sim signoff/rajvga.toml power --corner C --samples 0`), which
`signoff/pending` lists.

Two planted faults run in the same `signoff run`, each a patch applied to a copy. cancel_swapped joins squarer C's
output to sab, and conv_span catches it at 2.04 to 2.88 dB. rdeg_doubled draws the transconductor's degeneration
resistors twice as long, and model_range catches it at 11.65 to 16.77 dB. Both ranges are over the five corners,
from `signoff run signoff/rajvga.toml`.

`signoff run signoff/rajvga_core.toml` judges the drawn core alone: zero DRC errors, an LVS match, and the core's
own row core_conv_err on the extracted netlist.

### Crossings

The crossings of the specification's ranges are run outside CI, with the corners of
`benches/crossings/crossings.toml`: ss_hot (ss, 1.62 V, 70 C, res and cap high), ff_lowv_hot (ff, 1.62 V, 70 C),
ff_cold (ff, 1.98 V, 0 C), sf_cold (sf, 1.62 V, 0 C) and fs_hot_rlow (fs, 1.62 V, 70 C, res and cap low). The
table comes from `signoff sim benches/crossings/crossings.toml conv_law gain_law thd thd_low noise testpad
mirror_loop pad_loop gain_rail powerup --corner ss_hot,ff_lowv_hot,ff_cold,sf_cold,fs_hot_rlow --samples 0`,
with the extracted core and the other blocks from their schematics.

| figure | ss_hot | ff_lowv_hot | ff_cold | sf_cold | fs_hot_rlow |
|---|---|---|---|---|---|
| conv_span (dB) | 11.90 | 12.45 | 12.93 | 13.52 | 14.15 |
| conv_err (%) | 3.56 | 3.87 | 4.27 | 4.15 | 4.74 |
| mirror_copy (%) | 0.88 | 0.73 | 0.37 | 0.28 | 3.54 (missed) |
| gain_range (dB) | 22.41 | 23.48 | 23.54 | 24.80 | 26.66 |
| gain_lin (dB) | 0.66 | 0.72 | 0.78 | 0.76 | 0.88 |
| noise (uVrms) | 22.1 | 20.9 | 18.4 | 18.2 | 17.6 |
| thd (dB) | -86.7 | -87.1 | -90.8 | -93.5 | -86.0 |
| thd_bottom (dB) | -58.3 | -55.8 | -57.5 | -53.5 | -48.0 |
| thd_middle (dB) | -75.5 | -74.5 | -77.0 | -75.4 | -70.4 |
| pad_err (%) | 0.030 | 0.048 | 0.070 | 0.024 | 0.098 |
| vcg clear of the rails (V) | 0.68 | 0.50 | 0.58 | 0.73 | 0.43 |
| mirror_pm (deg) | 76.2 | 74.1 | 72.1 | 72.7 | 70.5 |
| pad_pm (deg) | 72.5 | 72.8 | 72.5 | 75.7 | 73.5 |
| rail_monotonic (dB) | 4e-07 | 8e-05 | 8e-07 | 0.009 | 7e-07 |
| powerup_normal (mV) | 0.0071 | 0.016 | 0.00089 | 0.00027 | 0.076 |
| powerup_test (mV) | 0.0067 | 0.015 | 0.00052 | 0.00036 | 0.089 |

mirror_copy misses its 2% at fs_hot_rlow, at the bottom of the span at 0.6 uA, and stands in `signoff/pending`.

### Mismatch at the worst corners

Each mismatch figure was also run once with 10 fixed-seed samples at the corner where its nominal figure, or an
earlier mismatch run, was worst. These runs are outside CI, with the extracted core and the other blocks from
their schematics.

| figure | corner | command | worst of 10 | limit |
|---|---|---|---|---|
| thd (dB) | fs_hot_rlow | `signoff sim benches/crossings/crossings.toml thd --corner fs_hot_rlow --samples 10` | -71.4 (sample 8) | -40 |
| gain_lin (dB) | ss_cold_rlow | `signoff sim signoff/rajvga.toml gain_law --corner ss_cold_rlow --samples 10` | 1.42 (sample 2), 1.21 (sample 9) | 1.2 |
| pad_err (%) | fs_hot_rlow | `signoff sim benches/crossings/crossings.toml testpad --corner fs_hot_rlow --samples 10` | 0.65 (sample 9) | 3 |
| pad_err (%) | sf_cold | `signoff sim benches/crossings/crossings.toml testpad --corner sf_cold --samples 10` | 0.70 (sample 6) | 3 |

gain_lin misses 1.2 dB under mismatch at ss_cold_rlow in two of the ten samples. There the lower limit of the
control current has its knee at the bottom of the span, and the mismatch of its slices moves the knee into the
span. The locked row gain_lin_mc binds at tt only, where the worst of 10 samples is 0.86 dB, and the case stands
in `signoff/pending`.

What is not built yet, and every unmet item, stands in `signoff/pending`, which the test command prints.

## Using it

You need the sign-off command `signoff` on the PATH, with ngspice, Magic, netgen and KLayout, and the SKY130 kit
under `$PDK_ROOT`. It judges the design: its last line SIGNOFF PASS is the only sign-off. SIGNOFF OPEN means that
everything that failed stands in `signoff/pending`. You also need Python 3 with the packages of
`requirements.txt` (numpy, pytest, matplotlib for the datasheet's plots, and gdstk, which draws the core).

| command | what it does |
|---|---|
| `make sim` | Runs the whole circuit in transient at tt and prints its gain at the bottom, middle and top of the span |
| `make test` | Draws the core, runs `signoff run` on every configuration in `signoff/`, then pytest, then prints `signoff/pending` |
| `make bench BENCH=name CORNER=corner` | Runs one bench at one corner (tt, ss_cold, ff_hot, ss_cold_rlow or ff_hot_rhigh) |
| `make gds` | Writes the core's layout to `build/gds/rajvga_core.gds` from `layout/rajvga_core.py` |
| `make plots` | Runs gain_law at the five corners, thd_level at tt and noise_density at tt, ss_cold and ff_hot_rhigh, then writes the datasheet's plots |
| `make converter_plot` | Runs conv_law at tt and plots the converter at both values of I_C |
| `make settle` | Runs vc_step at tt and ss_cold and prints the gain's settling times |
| `make records` | Runs the model's records at tt (`make model-rail`, `model-noise` and `model-clean`) and copies them to `doc/records/` |

The design benches sq_law (one squarer's law and its operating points), vi_sweep (the transconductor over the
span), gmid (the kit's gm/ID look-up) and ic_step (I_exp after steps of ic) bind no row. Neither do the
datasheet's benches vc_step (gain settling after full-span steps of vc), thd_level (THD against output level,
`--at vcpoint=` sets vc - vcref) and noise_density (the input noise spectrum), nor the model's records
model_rail, model_noise and model_clean. `signoff run` skips them, and you run them with `make bench` or the
targets above.

The production test program is `python3 -m testprog FILE --ic 1.0`, and the guide "Production test program"
describes it. The datasheet is `doc/datasheet.md`.

`make test` fails on SIGNOFF FAIL or ERROR, on a failed test and when pytest collects nothing. On 8 cores the
whole `signoff run signoff/rajvga.toml` took 15 min of wall time (11 min for the rows, 4.3 min for the two
faults), and `.ci/run` on a clean clone with an empty HOME 15.6 min.

## Layout of the project

| folder | content |
|---|---|
| `cells/` | One leaf subcircuit a file: rajvga_bias, rajvga_vi, rajvga_core, rajvga_expmir, rajvga_gain1, rajvga_gain2, rajvga_load, rajvga_tmux |
| `rajvga.spice` | The top cell, which only wires the leaves |
| `layout/` | The gdstk script that draws rajvga_core |
| `benches/` | The ngspice decks, `measure.py`, which fits and judges what the decks write, and the crossing corners in `crossings/` |
| `signoff/` | The configurations (the whole circuit, and the drawn core alone), the locked limits copies and `pending` |
| `model/` | The Python model of the gain law (`law.py`), its fits to block simulations, the model bench and its records |
| `testprog/` | The production test program and its limits |
| `tests/` | pytest for the measurements, the model, the test program, the cell rules and the benches' wiring, the planted faults' patches, and the test program's cases in `cases/` |
| `doc/` | The datasheet, `design_review.rst`, the test program's guide, design notes, the model's records, and the plots with their generators |
