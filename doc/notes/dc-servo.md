# DC servo

The chain is DC-coupled from inp, inn to outp, outn. Its input offset, a few mV, is multiplied by a gain that
moves from about 2 to 33 over the span, so without a servo the differential output DC moved by up to 59.4 mV over
the span in 10 mismatch samples at tt, and every attack and release of the AGC was a step at the output (R28 in
the design review).

## How it works

rajvga_load taps each 640 kOhm output load at its middle (senp, senn), halfway between the output and the load's
common-mode divider. rajvga_servo integrates the tap difference and corrects gain1 at its diode nodes:

- a sense pair (nfet_01v8 W=4 L=20) with a tail of about 0.065 nA, whose gm sets the loop's corner;
- a floating 16 pF MIM capacitor between the pair's drains cp and cn, which has no common-mode charge to slew at
  power-up and four times the differential capacitance of two grounded ones of its area;
- integrator loads (pfet_01v8_lvt, two W=1 L=20 in series a side) whose gates sit on the corrector's tail, so the
  tail node, which follows the common mode of cp and cn, closes a common-mode loop with no further amplifier;
- a corrector pair (pfet_01v8_lvt W=100 L=1, 0.5 MOhm of res_high_po degeneration, 0.2 uA tail) that adds up to
  0.1 uA into either diode node of gain1.

The loop is a high-pass around the chain. Its corner follows the chain's gain: 1.0 to 1.4 Hz at the bottom of the
span and 13 to 26 Hz at the top over the five corners (lf_droop, `signoff run signoff/rajvga.toml`). The
specification's noise band starts at 100 Hz, and the row lf_droop holds the gain at 100 Hz within 0.5 dB of the
gain at 1 kHz; it is 0.28 dB or less.

## Results

From `signoff run signoff/rajvga.toml` (extracted core, the other blocks from their schematics), 10 fixed-seed
mismatch samples at tt:

- dc_span_mc: the differential output DC over the span moves by at most 0.37 mV (sample 10), against 59.4 mV
  without the servo.
- The output DC itself is the servo's own offset, twice the sense pair's, -4.2 to +4.7 mV over the samples.
  Referred to the input by the chain's gain at tt, that is at most 2.2 mV at the bottom of the span and 0.14 mV
  at the top.
- servo_startup_mc: after a 10 us supply ramp the output DC is within 5 mV of its final value within 61.6 ms in
  the worst sample (sample 3, bottom of the span), against the row's 200 ms, which is about 1.5 time constants of
  the loop's slowest corner (near 1.2 Hz at the bottom of the span).

## Design failures

- With gain1's R_int raised from 505 to 900 kOhm (see the note on the Gilbert cells), the chain's gain rose by
  about 5 dB, the loop's corner at the top of the span reached 37 Hz, and lf_droop reached 0.56 dB at
  ss_cold_rlow. The sense tail went from 0.1 to about 0.065 nA (six W=0.5 L=20 units in series), which brought
  lf_droop to 0.28 dB.

## The servo at the fs crossing

At fs, 1.62 V and 70 C with res and cap low (a crossing, outside CI), the servo has almost no loop gain: the
gain at 0.011 Hz is only 0.3, 1.5 and 5.1 dB below the gain at 1 kHz at the bottom, middle and top of the span,
against 19.6 to 26.9, 30.8 to 39.2 and 38.0 to 50.0 dB at the other nine corners (lf_droop with the DC gain printed, a design
copy of the bench, `signoff sim benches/crossings/crossings.toml lf_droop --corner C --samples 0`). A design deck
that prints the servo's operating point at the bottom of the span found the cause. The integrator loads need
only 31 mV of VSG at 32 pA there, so the tail node sits 31 mV below vdd, the tail source is out of saturation,
and the corrector, an lvt device at 70 C, carries its current with its gate 28 mV above its source. cp and cn then
sit 25 mV below vdd and the loads run in triode, which takes the integrator's DC gain away. At sf_cold the same
stack is at the other end: the loads need 0.48 V and the corrector 0.56 V, which leaves the sense pair 0.12 V
of VDS at 1.62 V. The stack of two subthreshold lvt PMOS VSGs spreads by about 1.0 V over the corners.

These were tried on a copy of the cell, each by the lf_droop design copy at all ten corners. The figure is the DC
attenuation at the bottom of the span.

| attempt | fs_hot_rlow (dB) | sf_cold (dB) | others, least (dB) | kept |
|---|---|---|---|---|
| as built | 0.3 | 19.6 | 20.2 (ff_hot) | yes |
| loads four W=0.42 L=20 in series a side | 10.1 | 1.2 | 21.5 (ss_cold_rlow) | no: sf_cold falls, lf_droop 1.05 dB there |
| loads two W=0.42 L=20 in series a side | 2.3 | 6.1 | 22.1 (ff_hot) | no |
| loads two W=0.42 L=20 in series, sense pair W=0.42 L=20 | 2.0 | 15.6 | 26.7 (ff_hot) | no |
| loads three W=0.42 L=20 in series, sense pair W=0.42 L=20 | 5.9 | 9.9 | 27.8 (ff_hot) | no |
| loads four W=0.42 L=20 in series, sense pair W=0.42 L=20 | 10.1 | 5.9 | 28.4 (ff_hot) | no: sf_cold falls |
| corrector degeneration 2 MOhm | 0.2 | 0.0 | 9.6 (ss_cold) | no |
| corrector degeneration 2 MOhm, sense pair W=0.42 L=20 | 0.2 | 0.1 | 17.7 (ss_cold) | no |

With 10 mismatch samples at fs_hot_rlow (`signoff sim benches/crossings/crossings.toml dc_span --corner
fs_hot_rlow --samples 10`), the output DC moves by up to 44.5 mV over the span (sample 6), against 0.37 mV at tt.

Each change moves the fs and sf ends of the stack together, and the stack has no room for both at 1.62 V. The way
out is a servo whose integrator does not stack the loads' VSG on the corrector's, for instance loads biased from a
replica of themselves with the common mode sensed apart from the corrector. The case stands in `signoff/pending`.
