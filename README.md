# rajvga

rajvga is a dB-linear variable-gain amplifier for the automatic gain control of a hearing-instrument chip on
SKY130. It gives more than 20 dB of gain range, linear in decibels, in about 60 uW on a 1.62 to 1.98 V rail
between 0 and 70 C. Every block is transistors from the kit's nfet_01v8, nfet_01v8_lvt and pfet_01v8, with
res_high_po resistors and cap_mim_m3_1 capacitors.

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
Squarer A of rajvga_core takes I_C + I_i and squarer B takes 0.8 I_C, and they sum on sab. Squarers C and D
take no input and sum on scd, where they carry the DC term 2G. G is 1.6 uA, set by a replica stack that
rajvga_bias feeds with 0.8 uA from ibias, so G stays fixed when I_C moves. The squarers' upper devices are
sized K/1.5 against the lower ones, which cancels most of their body effect, and the B input and window were set
on the law that sq_law and conv_law measure rather than on the ideal parabola.

rajvga_expmir holds sab and scd about 0.4 to 0.6 V below the rail with two level-shifted PMOS masters. An lvt
source follower from each summing node drives its master's gate. The S_CD master copies 2G into sab, and the
I_exp master supplies the rest, I_exp = S_AB - S_CD, which runs from about 0.17 uA to 0.75 uA over the span at
tt. Its gate line vgexp feeds the output tails of both Gilbert cells (4/3 of I_exp each) and the pad copy. The
MIM capacitors on sab (14 pF) and scd (68 pF) set each loop's dominant pole against the gate load that its
follower drives.

Each Gilbert cell is a weak-inversion input pair with a reference tail of 1 uA, diode loads, and an output pair
whose tail copies I_exp, so its voltage gain is A = I_exp R/(2 n U_T). gain1 drives 120 kOhm interstage loads,
and gain2 drives the 450 kOhm loads of rajvga_load. rajvga_tmux passes the outputs through transmission gates
in normal mode. With tm high it opens them and routes a cascoded 1:1 copy of I_exp to tpad.

## Ports

| port | function |
|---|---|
| vdd, vss | 1.62 to 1.98 V rail |
| inp, inn | Differential audio input, common mode 0.75 V, 1 kOhm source a side |
| outp, outn | Differential output, 1 pF a side. The common mode falls as the gain rises, from 1.26 V at the bottom of the span to 0.82 V at the top at tt (1.11 to 0.66 V at ss_cold, 1.40 to 0.99 V at ff_hot, schematic operating point) |
| vc | Control voltage. The control span is vc - vcref from -0.20 to +0.20 V at I_C = 1.0 uA, and from -0.12 to +0.12 V at 0.6 uA, so the driver must reach 0.05 V |
| vcref | Control reference, fixed at 0.25 V |
| ibias | 1.0 uA into the pin from the chip's reference |
| ic | I_C into the pin, 1.0 uA nominal, 0.6 uA as the second value |
| tm | 1.8 V logic input, high for test mode. A floating tm gives normal mode |
| tpad | Sources the copy of I_exp in test mode, held at 0 to 1.0 V by the tester |

vcref was set at 0.25 V from vi_sweep at ss_cold and 1.62 V, where the tails then keep 97 mV above VDSAT over
the span. At 0.30 V the tails' margin falls to about 59 mV and the transconductor's linearity to 1.2%.

The AGC must clamp vc - vcref at -0.25 V x I_C/1 uA or above. Further down, squarer A's input I_C + I_i reaches
zero, the converter folds, and the gain rises again as vc falls. The project's rows fold_ic10 and fold_ic06 hold
the fold beyond that clamp at every corner.

## Results

All figures come from `signoff run signoff/rajvga.toml`, which simulates the schematic netlists (no layout is
drawn yet). Corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, 0 C, res and cap high) and ff_hot (ff, 1.98 V,
70 C, res and cap low). The mismatch rows are 10 fixed-seed samples at tt.

| row | limit | tt | ss_cold | ff_hot | status |
|---|---|---|---|---|---|
| function_tt, function: chain_tran range (dB) | at least 20 | 25.85 | 24.81 | 27.03 | met |
| conv_span (dB) | at least 11 | 13.03 | 12.58 | 13.56 | met on the schematic core |
| conv_err (%) | at most 6 | 3.53 | 3.11 | 3.89 | met on the schematic core |
| gain_range (dB) | at least 20 | 25.86 | 24.83 | 27.04 | met |
| gain_lin (dB) | at most 1.2 | 0.55 | 0.49 | 0.74 | met |
| power (uW), tt only | at most 90 | 60.0 | | | met |
| noise, 100 Hz to 10 kHz (uVrms) | at most 30 | 12.1 | 11.5 | 13.6 | met |
| thd (dB) | at most -40 | -49.0 | -50.7 | -46.9 | met |
| pad_err (%) | at most 3 | 0.010 | 0.27 | 0.035 | met |
| mirror_pm (deg) | at least 60 | 67.4 | 70.1 | 64.9 | met |
| conv_err_mc, worst of 10 (%) | at most 6 | 3.63 | | | met |
| gain_lin_mc, worst of 10 (dB) | at most 1.2 | 0.64 | | | met |
| thd_mc, worst of 10 (dB) | at most -40 | -41.5 | | | met |
| pad_err_mc, worst of 10 (%) | at most 3 | 0.54 | | | met |
| gain_range_24, stretch (dB) | at least 24 | 25.86 | 24.83 | 27.04 | met |
| thd_50, stretch (dB) | at most -50 | -49.0 | -50.7 | -46.9 | missed |
| model_err, model_range | | | | | not built yet |
| fold_ic10, project's own (mV below vcref) | at least 250 | 290 | 300 | 270 | met |
| fold_ic06, project's own (mV below vcref) | at least 150 | 170 | 180 | 160 | met |

The absolute gain moves with 1/U_T and with the resistor corner. From `make bench BENCH=chain_tran CORNER=...`
on the schematic, it is -4.1, 9.1 and 21.7 dB at the bottom, middle and top of the span at tt, -2.1, 10.6 and
22.7 dB at ss_cold, and -7.2, 6.3 and 19.9 dB at ff_hot.

What is not built yet, and every unmet item, stands in `signoff/pending`, which the test command prints.

## Using it

You need the sign-off command `signoff` on the PATH, with ngspice and the SKY130 kit under `$PDK_ROOT`. It
judges the design: its last line SIGNOFF PASS is the only sign-off. SIGNOFF OPEN means that everything that
failed stands in `signoff/pending`. You also need Python 3 with numpy and pytest (`requirements.txt`).

| command | what it does |
|---|---|
| `make sim` | Runs the whole circuit in transient at tt and prints its gain at the bottom, middle and top of the span |
| `make test` | Runs `signoff run` on every configuration in `signoff/`, then pytest, then prints `signoff/pending` |
| `make bench BENCH=name CORNER=corner` | Runs one bench at one corner (tt, ss_cold or ff_hot) |

The design benches sq_law (one squarer's law and its operating points), vi_sweep (the transconductor over the
span), gmid (the kit's gm/ID look-up) and ic_step (I_exp after steps of ic) bind no row. `signoff run` skips
them, and you run them with `make bench`.

`make test` fails on SIGNOFF FAIL or ERROR, on a failed test and when pytest collects nothing. On 8 cores the
whole `signoff run signoff/rajvga.toml` took about 70 s of wall time and 9 min of CPU, and `.ci/run` 73 s.

## Layout of the project

| folder | content |
|---|---|
| `cells/` | One leaf subcircuit a file: rajvga_bias, rajvga_vi, rajvga_core, rajvga_expmir, rajvga_gain1, rajvga_gain2, rajvga_load, rajvga_tmux |
| `rajvga.spice` | The top cell, which only wires the leaves |
| `benches/` | The ngspice decks and `measure.py`, which fits and judges what the decks write |
| `signoff/` | The configuration, the locked limits copy and `pending` |
| `tests/` | pytest for the measurements, the cell rules and the benches' wiring |
| `doc/` | `design_review.rst` and design notes |
