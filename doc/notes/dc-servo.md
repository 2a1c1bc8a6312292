# DC servos

The chain is DC-coupled from inp, inn to outp, outn. Its input offset, a few mV, is multiplied by a gain that
moves from about 2 to 30 over the span, so without a servo the differential output DC moved by up to 59.4 mV over
the span in 10 mismatch samples at tt (R28 in the design review). The first servo sensed the output and corrected
gain1 alone. It held the settled output DC, but a gain step then moved the output DC by up to 95.3 mV under
mismatch (R30), because it cancelled gain2's offsets at gain1's diode nodes, as an offset divided by gain1's gain,
which moves 4.5 times over the span.

## How it works

Every offset of a Gilbert cell, at its input pair, diodes, output pair, sinks or sources, moves the cell's output
by a current in proportion to I_exp, and so does a current added at the cell's diode nodes. So each cell has its
own servo, which senses the cell's output and corrects at its own diode nodes:

| servo | senses | corrects | sense pair | corrector |
|---|---|---|---|---|
| rajvga_servo1 | gain1's outputs (interstage, common mode 0.3 V) | gain1's PMOS diode nodes | pfet_01v8, a string of five W=20 L=20 a side, bodies on vdd | nfet_01v8, sinks +-0.1 uA |
| rajvga_servo2 | the output loads' middle taps (common mode near vdd/2) | gain2's NMOS diode nodes | nfet_01v8, a string of ten W=5 L=20 a side | pfet_01v8, sources +-25 nA |

After a gain move what is left is each servo's own offset: the output DC steps by (k - 1)(V2 + A2 V1), where k is
the gain's ratio over the move, V1 and V2 the servos' offsets referred to the interstage and the output, and A2
gain2's gain at the top (about 4.6). V1 therefore sets the sense pair of servo1 at 2,000 um2 a side.

Each servo is the same circuit:

- a sense pair with a tail of about 65 pA, whose gm sets the loop's corner, and a mirror load;
- a 24 pF MIM integrator from the mirror's output int to the corrector's reference vr;
- a corrector pair with split tails and 1.1 MOhm between its sources; each side is three fingers, one into the
  diode node and two dumped into the rail, so the loop's gain is a third of the pair's while the range stays;
- a replica of one corrector finger over a resistor (0.2 V, or 0.17 V in servo2) that makes vr, and so gives the
  corrector's tails their VDS at every corner;
- the mirror at the replica's current density, so the mirror's diode md, the integrator's output and vr all sit
  at one level. The pair's drains then see equal voltages at every corner and the servo has no systematic offset;
- 8 pF (servo2) or 16 pF (servo1) from md to vr, which starts md at its level at power-up.

No weak-inversion VSG stacks on another: the integrator sits one replica VGS from the rail, and the tails' VDS is
a resistor's drop. servo2 is the complement of servo1 because gain2's diode nodes sit near 0.45 V: an NMOS
corrector there ran out of VDS when its gate rose, which gave the loop a second stable state with the output at
0.59 V at the top of the span.

The loops are high-passes around their cells, whose corners follow the cells' gains.

## Results

From `signoff run signoff/rajvga.toml` (extracted core, the other blocks from their schematics), 10 fixed-seed
mismatch samples at tt where a row has samples, the five corners otherwise:

| row | figure | limit |
|---|---|---|
| dc_step_mc, output DC step after a full-span vc step in 1 us, up and down | 1.13 to 3.21 mV (sample 4) | 5 mV, aim 2 mV |
| dc_ramp_mc, the same over a 20 ms ramp | 0.17 to 1.79 mV (sample 4) | 2 mV |
| dc_span_mc, settled output DC over the span | 0.077 mV or less | 5 mV |
| servo_atten, gain at 1 kHz over the gain at 0.01 Hz, bottom of the span | 57.0 dB (ss_cold_rlow) to 62.3 dB | at least 20 dB |
| thd_100, 200 mVpp out at 100 Hz, top of the span | -56.3 dB (ss_cold_rlow) to -60.2 dB; -58.1 dB at tt | -55 dB, aim -60 dB |
| lf_droop, gain at 100 Hz against 1 kHz | 0.16 dB or less | 0.5 dB |
| servo_startup_mc, output DC within 5 mV after a 10 us supply ramp | 124 to 232 ms, missed | 200 ms |

At 400 mVpp the THD at 100 Hz is -54.5 dB at tt and -52.9 dB at ss_cold_rlow, almost all second harmonic
(`signoff sim signoff/rajvga.toml thd_low_tone --corner tt,ss_cold_rlow --samples 0`). At 1 kHz it is -80.8 dB or
lower at the five corners (thd). A review deck found the second harmonic about 4 dB larger at 50 Hz: -54.1 dB at tt and -52.1 dB at
ss_cold_rlow for 200 mVpp out at the top of the span (design review R34), which `signoff/pending` lists. The loops' corners from lf_droop at tt are 1.4 Hz at the bottom of the span,
2.7 Hz in the middle and 4.7 Hz at the top, and 1.1 to 2.0 Hz and 3.3 to 6.2 Hz over the five crossings, whose
servo_atten is 55.0 dB or more (`signoff sim benches/crossings/crossings.toml servo_atten lf_droop --corner
ss_hot,ff_lowv_hot,ff_cold,sf_cold,fs_hot_rlow --samples 0`). The planted fault servo_sense_swapped crosses
servo1's sense inputs; its loop then runs to its limit and servo_atten falls to nothing at every corner.

The servos' headroom (`servo_headroom`, a design bench) judges each series stack at its drain-end segment, since a
stack's inner segments sit in triode by design. servo1 keeps at least 121 mV above VDSAT at the ten corners. servo2
keeps 72 mV or more at the five CI corners and three crossings, but 31 mV at sf_cold (its sense pair, top of the
span) and 28 mV at fs_hot_rlow (its corrector tails), which `signoff/pending` lists: at 1.62 V the replica's drop
of 0.17 V is shared between the tails and the sense pair.

## Design failures

The first cut used the old sensing scheme in both servos, an OTA whose pair drains sat 0.35 V apart. Its
systematic offset, 3.2 mV at the interstage, gave a 29 mV step at nominal. The mirror now runs at the replica's
current density, which puts md, int and vr within a few mV of each other at every corner.

Under mismatch the interstage DC after a step was not the interstage DC before it times the step, because gain1's
degenerated sinks did not scale with I_exp (see the note on the Gilbert cells). Stacked sinks fixed that.

An NMOS corrector on gain2's diode nodes (0.45 V) gave servo2 a second stable state at the top of the span, with
the output at 0.59 V, when a tone pushed its integrator up. servo2 became the complement of servo1.

A single-ended integrator turns its own swing into an input offset through its finite DC gain, about 110 with L=20
sense devices: a 50 mV swing over the correction range showed as 0.45 mV at the interstage, multiplied by A2 at the
step. The sense devices are long strings.

The 100 Hz tone came out with -50.9 dB of second harmonic at tt. The sense pair's currents swing by up to 60% at
the tap's 50 mV, and the pA mirror, whose pole lies below the tone, acts as a log-domain filter on that swing and
puts twice the tone into the integrator; servo1's sense wells on the common source added to it. Wells on vdd and a
slower loop fixed it, and a quarter tap for servo2 would fix it further at the cost of the step.

The step, ramp and THD attempts, each with `signoff sim` of dc_step (10 samples at tt), lf_droop and a 100 Hz run
at tt on a copy of the cells:

| attempt | step (mV) | ramp (mV) | other | kept |
|---|---|---|---|---|
| per-cell servos, gain1's sinks degenerated | 2.0 to 31.3 | not run | | no |
| sinks stacked, one servo cell for both, 8 pF | 1.0 to 6.3 | 0.07 to 0.97 | lf_droop 1.17 dB; servo2 latched at the top with a tone | no |
| servo2 complementary, correctors split three ways, 16 pF | 1.0 to 10.3 | 0.36 to 4.46 | | no |
| servo2 mirror four times, servo1 pair twice | 0.9 to 20.0 | 0.60 to 8.96 | integrator swing seen as offset | no |
| long sense strings, two a side in servo1 | 1.2 to 6.8 | 0.53 to 3.33 | 0.62 to 0.75 dB down at 10 kHz | no |
| one string a side in servo1 | 0.55 to 4.8 | 0.08 to 2.54 | HD2 at 100 Hz -50.9 dB at tt | no |
| wells on vdd, 32 pF | 0.65 to 4.3 | 0.33 to 1.20 | HD2 -59.5 dB at tt; start-up over 400 ms | no |
| servo2 tapped at a quarter, 12 pF | 1.0 to 6.0 | 0.23 to 3.50 | THD at 100 Hz -61.2 dB at tt; start-up 170 to 317 ms | no |
| 24 pF, start-up capacitors (the cells as built) | 1.13 to 3.21 | 0.17 to 1.79 | THD at 100 Hz -56.4 dB worst (-56.3 dB on the shortened bench); start-up 124 to 232 ms | yes |

The start-up misses its row. The sense stages run at 65 pA with about 10 pF on their mirror nodes, so after power-up
md needs tens of ms to reach its level, and the integrator runs off meanwhile; each replica's vr also settles only
when its sink's bias arrives, 0.1 ms after the supply, and int follows vr only as far as the corrector's gate
capacitance lets it. Then the loops correct at their bottom-of-span speed. Each attempt is from `signoff sim
signoff/rajvga.toml servo_startup --corner tt --samples 10`:

| attempt | start-up, 10 samples (ms) | kept |
|---|---|---|
| 32 pF | 220 to 400 (the bottom of the span not settled in 400 ms) | no |
| 32 pF in servo1, 16 pF in servo2 | 175 to 400 | no |
| 16 pF in servo1, 32 pF in servo2 | 270 to 400 | no |
| 32 pF, capacitors from md to vr, servo2's mirror at 700 um2 | 124 to 260 | no |
| 24 pF | 124 to 232 | yes |
| servo2 tapped at a quarter, 12 pF | 170 to 317 | no |
| corrector and replica wells on their sources | 176 to 229 | no: vr moves 58 mV from md, a systematic offset |

A faster loop at the bottom of the span brings back the second harmonic at 100 Hz at the top, because both loops'
gains follow their cells' gains over a ratio near 4. What would serve is a sense stage whose nodes reach their level
quickly at power-up, such as a start-up bias for the mirror nodes, or a loop gain that does not follow the cell's
gain; `signoff/pending` lists the row.

## servo2's headroom

servo2 keeps 28 mV over VDSAT at fs_hot_rlow (its corrector tails, W=2.5 L=20 at 25 nA, whose VDSAT is 109 mV
there) and 31 mV at sf_cold (its sense pair at the top of the span). At 1.62 V the replica's drop is the tails' VSD,
and it comes out of the sense pair's VDS, so the two trade against each other; with low resistors the drop also
shrinks. Each attempt ran on a copy of the cells, with `signoff sim benches/crossings/crossings.toml servo_headroom`
at the ten corners, dc_step and servo_startup (10 samples at tt), and thd_low_tone and servo_atten at the five
corners, as far as its row shows; an attempt was dropped at its first miss, and what was not run says so:

| attempt | servo2's least margin | dc_step_mc, dc_ramp_mc (mV) | other | kept |
|---|---|---|---|---|
| sense strings 33 x W=1.5 L=20 (eleven times the density, the same area), drop 0.21 V | 15 mV, sense pair at sf_cold (run at sf_cold, fs_hot_rlow and tt only) | not run | tails 62 mV at fs_hot_rlow | no |
| the same strings, drop 0.17 V, tails W=20 L=20 from a 25 nA diode at an eighth of the density | 59.7 mV, ten corners | 4.91, 2.45 (sample 5) | thd_100 -57.9 dB worst; start-up not run | no: the ramp |
| strings 33 x W=3 (1,980 um2 a side), drop 0.15 V, the wide tails | 65.8 mV, ten corners | 4.60, 2.26 (sample 5) | thd_100 -58.0 dB, servo_atten 57.3 dB; start-up not run | no: the ramp |
| and both mirrors 12 x W=8.5 L=20 (2,040 um2 a side) | 53.8 mV, ten corners | 3.55, 1.64 | start-up 332 to 400 ms; lf_droop 0.17 dB | no: the start-up |
| servo2's mirror alone at 2,040 um2, start-up capacitor 8 pF, then 16 pF | not run | 4.94, 2.46 and 4.91, 2.44 (sample 5) | start-up 387 to 400 ms, both | no |

The wide tails and the denser strings give the headroom, but every cell that changes servo2's device list also
draws other mismatch values (the draw follows the netlist), and over these five draws the worst of 10 moved from
3.55 to 4.94 mV for the step and from 1.64 to 2.46 mV for the ramp, against 3.21 and 1.79 mV for the cells as
built. A larger servo2 mirror did not lower the step of the sample that set it, so the step is not set by servo2's
sense stage alone. dc_ramp_mc therefore holds with less margin than the draw's spread, which `signoff/pending`
lists. A larger mirror puts more gate capacitance from md to the rail, and at power-up md then starts 0.35 V from vr
(`signoff sim` of a start-up deck at tt that prints md - vr) and needs about 100 ms to come back, while the
integrator runs 0.24 V away: a start-up aid that holds md at vr until the bias has settled is the lead for both
the headroom and the start-up. The cells stay as built.

## Output DC step on another draw

The cascodes that cut the gain cells' loss of range (note on the Gilbert cells) added 34 devices to gain1 and
gain2, and every later device's mismatch draw moved with them, because the draw follows the netlist. On the new
draw dc_step_mc gives 1.20 to 8.98 mV at tt (3 of 10 samples over 5 mV) and dc_ramp_mc 0.69 to 4.42 mV (3 over
2 mV), from `signoff run signoff/rajvga.toml`. The earlier gain cells with 34 inert devices in their place, all
terminals on a rail, give 1.03 to 8.23 mV and 0.53 to 4.19 mV with the same three samples outside (`signoff sim
signoff/rajvga.toml dc_step --corner tt --samples 10` on a copy). The rows held at 3.21 and 1.79 mV on one draw,
not on the design's spread.

Kept in one block at a time (a local `mismatch_factor = 0` in every other subcircuit, rerun outside the benches
on the run folders of sample 8, with gain2's sources still at W=10), sample 8 steps by 3.53 mV from servo1, 4.08 mV from servo2, 7.41 mV from both,
2.28 mV from gain1 and 0.43 mV from gain2. A second trace that keeps only some devices of servo1 (which moves its
draw again) gives 4.39 mV from the whole servo, 4.08 mV from its sense pair and 0.55 mV from its mirror. The step
is the servos' own offsets times the gain's move over the span, (k - 1)(V2 + A2 V1), and servo1's offset weighs A2
times more. Halving V1 needs four times servo1's sense pair, about 10 pF more on the interstage, whose pole
already takes 0.39 dB of the 0.5 dB that audio_band allows at 10 kHz at ss_cold. Both rows stand in
`signoff/pending`; no design attempt has been made on them yet.
