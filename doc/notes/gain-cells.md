# Gilbert cells

Each cell is a source-degenerated input pair feeding diodes, whose voltages drive an output pair with a tail
copied from vgexp. The diodes and the output pair share device type and run in or near weak inversion, so the
output pair copies the input pair's current ratio (in gain1 raised to a power near 1.1, see "The lean gain1"). A DC path of the same current as the
tail takes the output pair's bias out of the loads, so the loads carry signal only and the output common mode
stays put over the span.

| cell | input pair | linear input a = I_ref R_S | output pair and tail | load | DC path |
|---|---|---|---|---|---|
| rajvga_gain1 | nfet_01v8_lvt, 2.4 uA tail from a 0.4 uA reference, R_S = 83 kOhm a side to one tail | 0.2 V | pfet_01v8_lvt W/L 4160 a side with pfet_01v8 cascodes, 4 I_exp | R_int = 900 kOhm a side | stacks of three lvt sinks mastered from the loads' centre tap |
| rajvga_gain2 | pfet_01v8, two 0.625 uA tails from a 0.5 uA reference, R_S = 480 kOhm between the sources | 0.3 V (I_ref R_S/2) | nfet_01v8_lvt with cascodes, 4 I_exp | R_out = 640 kOhm a side (rajvga_load), tapped at the middle for its DC servo | pfet_01v8 copies of 2 I_exp a side from vgexp |

## Gain law for the model

A cell's voltage gain is A = I_tail R_L / (a + b), with a the linear input above and b = I_ref/gm of the
input devices, about 2 n U_T (70 mV). I_tail/I_ref and R_L/R_S are ratios of like devices, so only b moves the
gain with temperature, by an estimated 0.5 dB in gain1 and 0.4 dB in gain2 over 0 to 70 C. The modulation of the input pair,
m = v_in/(a + b), reappears unchanged at the output, so a cell's third harmonic is about (b/(a + b)) m^2/12.

Neither cell carries an expansion. With the first gain1 (its diodes pfet_01v8 of L=0.35), over I_exp = 0.16 to 0.72 uA (13.06 dB, twice that in the chain), gain1 rises
by 11.32 dB and gain2 by 12.26 dB at tt, from the design deck of the chain with an ideal I_exp master outside the
project (schematic). The loss is nearly a fixed fraction of the dB, so it shrinks the range and leaves gain_lin
alone. Most of gain1's part is the fall of the short pfet's gm/ID from 28.5 at 0.1 uA to 25.1 at 0.75 uA of
I_exp. The model should take each cell's slope in dB from its own block run at the same corner.

## Design failures

The plain weak-inversion pairs took only a few tens of mV, so 200 mVpp at the bottom of the span distorted
(R16 in the design review). The pairs are now degenerated, and gain2's degenerated tail master (R19) is gone.

With resistive loads alone the output common mode fell by the tail current times R_L/2, which grows with the
gain. DC paths of the tail's size now cancel it. gain1's sinks were first copied from vgexp through an NMOS
mirror. Their error against the PMOS tail pulled the interstage common mode to 0.15 V at ff_hot with I_exp at
1.8 uA, and gain1 then fell as I_exp rose. A diode on the loads' centre tap now masters the sinks, so they take
10/21 of the tail a side whatever the copy error, and the interstage common mode is one lvt VGS (0.23 to 0.43 V
over the span at the five corners, 0.49 V at 1.8 uA of I_exp and ss_cold).

The output conductance of the L=0.35 and L=1 output pairs shunted the loads more as I_exp rose, and each cell lost
about 2 dB at the top. PMOS cascodes with their wells at their sources (gain1) and lvt cascodes (gain2) hold the
output pairs' VDS.

With diodes in moderate inversion against a weak-inversion output pair, the output stage did not copy the input
ratio at large swing, and the bottom of the span gave -41.0 dB at tt. The first gain1's diodes were then made the
output pair's device at its current density at the bottom of the span, which gave -54.9 dB there and -45.3 dB at ss_cold_rlow, where
the converter puts the bottom of the span lowest (thd_bottom in `signoff run signoff/rajvga.toml`, extracted core,
the cells from their schematics). Such diodes leave the tail no VSD,
so they sit on a shared source resistor (0.37 V in the first gain1, 0.3 V in the present one, 0.2 V in gain2), which carries no signal.

The noise first reached 32 uVrms at the top, mostly flicker of small diodes and sinks and the thermal noise of
gain1's diodes, sinks and output pair. Larger diodes and sinks removed the flicker. Each of these thermal terms
scales as (a + b)/sqrt(I), so the linear input range is paid for in current.

gain2's PMOS tails lost their VSD at ss_cold when the interstage common mode reached 0.53 V at 2.4 times the top
of the span. A wider input pair, wider tails and a lower-VGS sink master gave them 50 mV above VDSAT there.

A pfet_01v8 of W=1200 L=0.35 has no model bin in the kit, so the short devices are repeated W=300 units.

## The lean gain1

The first gain1 ran a 4 uA tail copied 1:1 from 4 uA of reference, and 64 diode devices a side of W=300 L=0.35,
33,800 um2 of gate in all. At 1.0 V of input common mode and ss_cold its input pair ran out of VDS and the chain
lost 6.4 dB, because the diodes' source shift lowered the pair's drains.

gain1 now takes a 0.4 uA reference and copies it 1:6 into a 2.4 uA tail, with R_S = 83 kOhm so that the linear
input stays at 0.2 V. The diodes and the output pair are pfet_01v8_lvt, whose low VSG holds the input pair's
drains near 0.86 V at ss_cold, so the input pair keeps 0.3 V of VDS at 1.0 V of input common mode. The output
tail is 4 I_exp, and degenerated sinks take 20/41 of it a side. Its gate area is 10,040 um2 (`python3
doc/cell_area.py`).

With the diodes at W/L 800 (eight W=100 L=1 units a side) and R_int = 505 kOhm, the whole `signoff run
signoff/rajvga.toml` missed thd_bottom at ss_cold_rlow, -38.08 dB against -40 dB (-43.66 dB at ff_hot, -47.33 dB
at tt). A design deck that reads the cell's branch currents at the bottom of the span at ss_cold_rlow found
0.41% of HD3 in the input pair's difference current and 1.06% in the output pair's: the copy added the larger
part, and it compressed. The diodes ran at gm/ID 24.6 against 30.1 of the output pair, so the output pair raised
the diodes' current ratio to a power near 1.2. These were tried, each from `signoff sim signoff/rajvga.toml
thd_low noise thd gain_law --corner C --samples 0`:

| attempt | thd_bottom, worst (dB) | noise at ff_hot_rhigh (uVrms) | gain_range at ff_hot_rhigh (dB) | kept |
|---|---|---|---|---|
| output pair at L=1, same W/L | -38.1 (ss_cold_rlow) | not run | not run | no: the copy is no better |
| output pair at the diodes' current density at the bottom (W/L 230 a side), R_int 600 kOhm | -45.8 (ss_cold_rlow) | 25.8 | 20.23 | no: at the top the output pair reaches moderate inversion and its noise and the gain's top fall |
| R_int 700 kOhm, diodes as they were | -42.4 (ss_cold_rlow) | 21.9 | 20.75 | no |
| diodes W/L 4800 at L=0.5, R_int 700 kOhm | -44.1 (ff_hot) | 32.3 | 20.77 | no: at ff_hot the diodes sit at 34 mV of VSD and leave the exponential law |
| output pair at the diodes' density at L=2 (W/L 230 a side), R_int 700 kOhm | -47.4 (ss_cold_rlow) | 25.0 | 20.17 | no: noise at its 25 uVrms aim |
| diodes W/L 1600 at L=1, R_int 700 kOhm | -43.6 (ss_cold_rlow) | 22.7 | 20.76 | no |
| diodes W/L 1600 at L=1, R_int 800 kOhm | -45.0 (ss_cold_rlow) | 22.3 | 20.70 | no: thd_bottom and lf_droop (0.46 dB) at their edges |
| diodes W/L 1600 at L=1, R_int 900 kOhm, the servo's sense tail at 2/3 | -46.2 (ss_cold_rlow) | 22.0 | 20.64 | yes |

The kept cell gives gain1 more gain, about 5 dB, so the chain's input at the bottom of the span is smaller for the
same 200 mVpp out, and the wider diodes bring their slope within about 12% of the output pair's. The chain's
gain at the bottom of the span is now 3 to 8 dB rather than about 0 dB. The larger gain raised the DC servo's loop
corner, and lf_droop reached 0.56 dB at ss_cold_rlow, so the servo's sense tail went from 0.1 to about 0.065 nA.
The gain range at ff_hot_rhigh fell from 20.87 to 20.64 dB, still above its 20 dB.

## Offsets that scale with the gain

Each cell now has its own DC servo, which corrects at the cell's diode nodes (see the note on the DC servos).
Such a correction moves the output by a current in proportion to I_exp, so it holds across a gain move only if
every offset of the cell does the same. A design deck that puts 1 mV in series with one device's gate and reads
gain1's output DC at both ends of the span (nominal tt) found every offset growing 3.89 times from the bottom to
the top but that of the sinks, which grew 2.08 times. Their 30 kOhm of degeneration made a sink's mismatch a
current of dVT/(n U_T/I + R), whose share of the tail falls as I_exp rises, and a 1 mV sink offset weighs four
times an input offset. Under mismatch the interstage DC then stepped by up to 6 mV after a full-span gain step,
with the servo holding it within 0.7 mV before the step.

Each sink is now a stack of three lvt devices (W=150 L=1.5) in weak inversion, mastered by a stack of the same
kind. A stack's mismatch is a fixed fraction of its current at any I_exp: the same deck gives 3.65 for the sinks
and 3.64 for the other offsets. The stack also keeps the sinks' output resistance, and with it the gain at the top
of the span; two devices in series lost 0.5 dB of range, three lose 0.2 dB.

## Diodes at 4 U_T

A diode-connected device's VSD is its VSG, and under 4 U_T its drain term bends the exponential law. With sixteen
W=100 L=1 lvt units a side (W/L 1600) the diodes held 2.2 U_T at fs_hot_rlow (66 mV, 70 C, fast PMOS) and
3.7 U_T at ff_hot. These were tried on a copy of the project, each with `signoff sim` of gain1_diodes, thd_low
and gain_law at the corners named; the VSD is the smallest at the ten corners, from the design bench
gain1_diodes.

| attempt | smallest VSD (U_T, corner) | thd_bottom worst (dB) | gain_range tt / ff_hot_rhigh (dB) | kept |
|---|---|---|---|---|
| as it was | 2.23 (fs_hot_rlow) | -44.5 (ss_cold_rlow) | 23.78 / 20.28 | no |
| diodes sixteen W=100 L=2 (W/L 800) | 3.67 (fs_hot_rlow) | -42.5 (ss_cold_rlow) | not run | no |
| source shift raised (XRV longer) | +14 mV of VSD for 62 mV of shift, at tt | not run | not run | no: dp falls one for one |
| diodes W/L 800, output pair W=200 L=1 | 3.67 (fs_hot_rlow) | -43.9 (ss_cold_rlow) | 23.68 / 20.24 | no |
| diodes ten W=100 L=2 (W/L 500), output pair W=200 L=1 | 4.39 (fs_hot_rlow) | -43.4 (ss_cold_rlow) | 23.68 / 20.23 | no |
| diodes W/L 800 with XRV 175 kOhm | 4.52 (fs_hot_rlow) | -44.0 (ss_cold_rlow) | 23.63 / 20.19 | no: gain_cm 0.86 dB at ss_cold and 1.0 V in |
| diodes W/L 500, output pair as it was | 4.39 | -43.5 (ss_cold_rlow) | 23.74 / 20.26 | no |
| diodes W/L 500, output pair sixteen W=130 L=0.5 a side (W/L 4160) | 4.39 (fs_hot_rlow) | -43.4 (ss_cold_rlow) | 23.78 / 20.29 | yes |

L=2 is where the lvt device's threshold peaks against length (L=1.5 and 2.5 to 4 are 2 to 7 mV lower), so the
denser, longer diodes keep at least 4.39 U_T at every corner. Their slope then sits further from the output
pair's, which costs about 1 dB of HD3 at the bottom of the span at ss_cold_rlow: thd_bottom there is -43.4 dB,
within the row's -40 dB but short of the -45 dB asked of the margin at all ten corners, which `signoff/pending`
lists. The wider output pair holds the gain range, which follows the output pair's gm/ID from the bottom to the
top of the span. gain1 then held 13,011 um2 of gate (14,088 with the sinks' cascodes of "Loss of range in the cells").

With the denser diodes and the stacked sinks, gain_lin_rlow_mc (10 mismatch samples at ss_cold_rlow) rose from
1.16 to 1.22 dB, sample 6, against 1.2 dB; gain_lin at ss_cold_rlow itself went from 0.96 to 1.07 dB. These were
tried, each from `signoff sim signoff/rajvga.toml gain_law --corner ss_cold_rlow --samples 10` on a copy of the
project:

| attempt | gain_lin_rlow_mc (dB) | gain_range tt / ff_hot_rhigh (dB) | kept |
|---|---|---|---|
| output pair sixteen W=130 L=0.5 a side (as built) | 1.220 | 23.78 / 20.29 | yes |
| output pair sixteen W=100 L=0.5 a side | 1.221 | 23.74 / 20.26 | no |
| output pair sixteen W=260 L=1 a side | 1.223 | 23.73 / 20.27 | no |

The output pair does not move it, so the bend comes from the diodes' and the sinks' share of the law; the row stays
in `signoff/pending` with its best figure.

## Loss of range in the cells

Twice the converter's span less the chain's range was 2.07 dB at ff_hot_rhigh and 2.35 dB at tt, the same in every
mismatch sample, so it came off the range under mismatch at the corner where the window is narrowest. The design
bench gain_cells reads I_exp, each cell's 1 kHz gain and gm/ID at both ends of the span, and splits each cell's
loss into its tail copy, its output pair's gm/ID and its load (`signoff sim signoff/rajvga.toml gain_cells
--corner ff_hot_rhigh`, extracted core, the other blocks from their schematics).

| loss at ff_hot_rhigh (dB) | before | now |
|---|---|---|
| gain1, load | 1.01 | 0.38 |
| gain1, output pair's gm/ID | 0.26 | 0.26 |
| gain2, tail copy | 0.27 | 0.12 |
| gain2, output pair's gm/ID | 0.21 | 0.20 |
| gain2, load | 0.29 | 0.03 |
| chain | 2.07 | 1.02 |

gain1's plain sink stacks shunted the 900 kOhm loads with about 6.4 MOhm at the top of the span. A wide, short lvt
cascode over each side's stacks, with its gate on the loads' centre tap, now holds the stacks' drains about
2.5 U_T up, and the master stack carries the same cascode so that the 20:1 copy holds. gain2's tail master ran at
0.4 V of VSD against 1.5 V at its copy, and the copy ratio fell by 2.5% from the bottom to the top of the span. Its
cascode now takes its gate from the reference line, as the output sources' cascodes do, so both sit at one VSD.
gain2's uncascoded sources shunted the 640 kOhm loads with about 15 MOhm. At tt the chain's loss went from 2.35 to
1.39 dB. gain1's cascoded sinks still fall from 62.8 to 22.7 MOhm a side over the span and its cascoded output pair
from 367 to 92 MOhm, which together leave about 0.3 dB of its load loss. The output pairs' gm/ID falls as I_exp rises towards moderate inversion, which a wider pair would cut at
the cost of interstage capacitance and 10 kHz gain; it was not tried.

The range under mismatch (gain_range_mc, 10 samples) then holds 20.13 dB at ff_hot_rhigh, its worst corner, and the
gain at 10 kHz stays within 0.44 dB of the gain at 1 kHz at every corner (audio_band, worst at ss_cold).

With both the tail master and the output sources cascoded, gain2's sources ran 3% over the tail at the top of the
span (1.521 against 1.475 uA a side at tt, from an operating point of the chain), against 1.3% before. The
excess flows in the loads, so the output common mode rose by about 40 mV at the top, to 0.975 V at tt, and
servo2's sense pair, which sits on the loads' taps, kept only 8.8 mV above VDSAT at sf_cold. A lower common mode
gives the sense pair room but takes it from gain2's output stage at ss_hot, so the sources' width trades the two
crossings against each other. Each was run with `signoff sim benches/crossings/crossings.toml servo_headroom thd
thd_low_tone --corner sf_cold,ss_hot --samples 0`:

| sources | servo2's headroom at sf_cold (mV) | THD at 1 kHz, ss_hot (dB) | THD at 100 Hz, ss_hot (dB) | kept |
|---|---|---|---|---|
| before the cascodes, W=10 | 31.2 | -54.6 | -53.6 | no |
| W=10 | 8.8 | -65.6 | -59.8 | no |
| W=9.9 | 22.3 | -57.3 | -55.5 | yes |
| W=9.8 | 36.4 | -51.9 | -51.2 | no |

W=9.9 keeps the THD at 100 Hz within the -55 dB of thd_100 at every crossing, and the range under mismatch at
ff_hot_rhigh is unchanged (20.13 dB).
