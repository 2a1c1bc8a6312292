# Bench mechanics in ngspice

- `meas` in a control section does not take `v(a,b)`: the decks form the difference with `let` first.
- `wrdata` of vectors in the const plot writes one row, so gain_law writes one row a step with `appendwrite`.
- A deck that left the outputs on capacitors only had a singular matrix, and some DC sweep points fell back to
  a transient operating point with wrong values. Every bench now loads the outputs through the test mux.
- The DC sweep's scale vector can't be named in `let`, so the decks compute vc - vcref from node voltages.
- `meas ... when` with no crossing inside the sweep stops the measure, and the figures that rest on it are
  reported as not measured. lf_droop sweeps from 0.01 Hz, and at the fs crossing, where the DC servo has almost no
  loop gain, the gain never falls 3 dB at the bottom and middle of the span, so that run reports no corner there.
- vc_step read the gain from a DC input until the DC servo came in, which takes DC out of the output. It now
  reads the output's instantaneous amplitude for a 10 kHz tone, sqrt(a^2 + b^2) from a sine and a cosine run,
  each of both signs. At 1 kHz the servo's slow answer to the tone's start left a near-DC term of about 2% of the
  amplitude, a 0.2 dB ripple that the settling judge took for a gain still moving.
- `sgn` is a function in ngspice's B-source expressions, so a parameter of that name is not substituted.
- Every DC point and operating point of the whole chip failed 50 to 150 direct Newton iterations before dynamic
  gmin stepping converged it. The DC-heavy decks set `.options itl2=10 noopiter`, which goes to gmin stepping
  sooner, and their figures came out equal to the printed digit.
- Every deck but the two .noise decks solves with KLU (`.options klu`), which takes about a third off each run.
  ngspice refuses .noise with KLU ("Noise simulation is not (yet) supported with 'option KLU'").
- conv_law and testpad leave out the gain cells and their servos: at DC those draw nothing from vgexp and leave
  I_exp as it is, and without their pA servo nodes the sweeps run six times faster with equal figures.
