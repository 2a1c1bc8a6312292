# Limits of the control current

Without a limit, I_i follows vc - vcref until the transconductor's tails run out, at about +-4 uA. Below the
span squarer A's input I_C + I_i turns negative and the square law folds, so the gain rose again as vc fell.
Above it I_exp grew until gain2's output pair left saturation and the gain collapsed. rajvga_vi now clips its
own output near +-I_C, so the gain is monotonic from vc = 0 to vdd at both values of I_C.

## What failed on the way

- A first limit compared a half copy of I1 with half a tail and a share of I_C, on the assumption that I1 + I2
  is constant. Near the top of the rail the vc-side tail leaves saturation, I1 falls faster than I2 rises, and
  a feedback of 3.5 times then turned I_i, and the gain, down above vc = 0.55 V at ss_cold_rlow. At 1.75 times
  the curve stayed monotonic, but I_i reached 2.6 uA at the rail, which is no limit.
- The limits now compare slices of the pair itself (a twelfth of each side), so they see the real difference
  I2 - I1. The first lower limit took its rectifying diode from vdd on a node fed by a slice from the vcref
  side. Idle, that node rose above the slice's source and the slice conducted backwards into the tail node,
  which put 115 nA of offset on I_i. The lower limit now rectifies into an NMOS diode and turns the current over
  with a PMOS mirror.
- The slice copies of I1 were first W = 1.6 um devices against the mirror's W = 16 um diode, and their
  narrow-width error moved the knees by 30 to 40%, more at 0.6 uA than at 1.0 uA. The output mirror is now ten
  units of the same W = 1.6 L = 16 device, so each slice copy is one unit.
- A stacked diode on the lower limit node sat at 1.07 V at ss_cold_rlow, above the vc-side slice's source when
  vc is near 0 V, and that slice collapsed: the lower limit under-fed and the law folded at I_C = 0.6 uA. The
  lower limit uses a single diode, and the upper limit keeps the stacked one, which its sinks need.
- With the lower limit at 0.1125 I_C, gain_rail found the gain 0.10 dB lower at vc = 0.05 V than at 0 V at
  ss_cold_rlow and 0.6 uA. Squarer A's input had come within a few nA of zero there, and the law began to fold.
  A feedback of 9.5 instead of 10 times let I_i keep falling below the knee, brought A's input closer to zero and
  made the step 0.20 dB. The lower limit now takes 0.105 I_C (XNL units of W = 3.36), which keeps A's input clear
  of zero at the floor. At 0.1 I_C the knee began to bend the bottom of the span and conv_err at ss_cold_rlow
  rose from 5.25 to 5.40%. At 0.105 I_C it is 5.22%. A feedback of 12 times with 0.1125 I_C flattened the
  floor at ss_cold_rlow but turned I_A back up below the knee at ff_hot and 0.6 uA (0.213 I_C at vc = 0 against
  0.201 I_C at 0.07 V), so it was not kept.

## Knee against floor at ss_cold_rlow

With 0.105 I_C the lower knee sits at the bottom of the span at ss_cold_rlow (squarer A at about 0.21 I_C there,
from a design deck that probes A's input current), so under mismatch it can bend the bottom of the span. Ten
samples of gain_law there gave gain_lin up to 1.42 dB, and 1.10 dB for the same sample with the knee moved far
away. The knee cannot simply move out, because below it A's input still falls at 15 to 25% of its slope at the
slow, cold corners, and at 0.6 uA the rail reaches twice the span below vcref. These were tried:

| attempt | knee at ss_cold_rlow | floor at 0.6 uA, vc = 0 |
|---|---|---|
| 0.105 I_C, feedback 10 times (kept) | bottom of the span (A at 0.21 I_C) | A at 0.009 I_C, no fold |
| 0.1125 I_C, feedback 12 times | about 5 mV lower | turns back up at ff_hot (above) |
| 0.119 I_C, feedback of eight W = 4 units | about 15 mV lower | A at -0.030 I_C, folds (sf_cold -0.011 I_C) |

The feedback ratio is not what it seems: the W = 40 output device against its W = 4 diode gave 7 times rather
than 10 at ss_cold_rlow, and the twelfth slices carry 1/8.9 to 1/9.2 of the main devices' current because their
drains sit at other voltages. A limit that holds the floor flat at every corner needs slices whose drains track
the main devices', which is left open.

On the final circuit the case holds without moving the knee. The row gain_lin_rlow_mc runs gain_law with 10
fixed-seed samples at ss_cold_rlow in every `signoff run signoff/rajvga.toml`, and gives 0.80 to 1.16 dB, worst
1.161 dB in sample 10 (sample 2, which gave 1.42 dB before, now gives 0.88 dB). The limit is 1.2 dB, so the margin
is 0.04 dB. The control limits and their knee are as they were. The chain around them changed (gain1's cell, the
references, the DC servo), and which of those changes moved the figure most was not isolated.

## Result

`signoff sim signoff/rajvga.toml gain_rail --corner CORNER` (extracted core, the rest schematic) finds the gain
rising monotonically from vc = 0 to vdd at both values of I_C at all five corners. The largest fall between
50 mV steps is 3.2e-6 dB (ss_cold, 0.6 uA). The upper knee sits near 1.05 I_C and I_i
then rises at a tenth of its slope to about 1.1 to 1.3 uA at the rail, so I_exp peaks at about 1.1 uA at 1.0 uA.
The lower knee sits near -I_C. The gain over the rail is the project's row rail_monotonic.
