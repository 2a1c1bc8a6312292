Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it, working concrete cases by hand.
A second reading of the plan later added R11 and R12. Each row gives the failing case, its severity, the fix, and
the test or run that covers it with what that run showed. Unless a row says otherwise, the figures come from the
schematic, by ``signoff sim signoff/rajvga.toml BENCH --corner CORNER`` or by ``signoff run signoff/rajvga.toml``.

.. list-table::
   :header-rows: 1
   :widths: 5 25 10 25 35

   * - id
     - failing case
     - severity
     - fix
     - test or run, and what it showed
   * - R1
     - The squarers' upper devices sit on a source near 0.5 V with the body at vss, so body effect adds a linear
       term and turns the upper device off early, near the top of squarer A's input.
     - blocks the design
     - Upper devices (and the VC stack's) sized K/1.5 against the lower ones. G, the B input and the window were
       then set on the measured law: G = 1.6 uA, B input 0.8 I_C, c = 0, a = 0.7.
     - sq_law at tt, ss_cold and ff_hot: G 1.64, 1.61 and 1.67 uA, the law within 6.0, 5.6 and 6.1% of
       G + I^2/4G up to 2.1 uA, and the upper device at least 509, 259 and 778 mV above VDSAT. conv_law after the
       retune: conv_err 3.53, 3.11 and 3.89%.
   * - R2
     - Under 1.62 V at ss_cold the squarers fit only in moderate inversion, and W*L near 400 um2 needs lvt
       lengths beyond the kit's 20 um bins.
     - blocks the design
     - Squarers in moderate inversion (W/L 0.5 lower, 0.33 upper), built from W=14 L=14 segments, 392 um2 for
       the lower device. The law is measured, not assumed.
     - sq_law: lower device gm/ID 17.9 at zero input and 13.0 at 2.1 uA (tt), 19.0 and 13.8 (ss_cold). VC is
       1.17 V at tt and 1.23 V at ss_cold, which leaves its PMOS feed 0.39 V. The test ``test_cells`` holds
       every lvt instance to L of 20 um or less.
   * - R3
     - An NMOS transconductor pair loaded by PMOS diodes loses its VDS at ss_cold, 1.62 V and the top of the span.
     - breaks conv_span, gain_range, function at ss_cold
     - PMOS pair with vcref at 0.25 V and an NMOS mirror that subtracts the two sides.
     - vi_sweep, loaded by the bias and squarer A: at ss_cold the smallest margin above VDSAT is 97 mV (a tail)
       and the linearity 0.28% of full scale. At ff, 1.62 V and 70 C (``--corner ff_hot --at vdd=1.62``): 218 mV
       and 0.27%. conv_span at ss_cold 12.58 dB.
   * - R4
     - Sizing R_deg from Gm = 1/R_deg gives a = 1.36, and the law folds.
     - blocks the converter
     - Gm = 2/(R_deg + 2/gm), R_deg of 515 kOhm for a = 0.7.
     - vi_sweep at tt: Gm 3.52 uS, a = 0.70, offset 7.1 nA.
   * - R5
     - The level-shift loops' follower pole, loaded by the copies' gates, sits below the crossover.
     - breaks mirror_pm
     - MIM capacitors on the summing nodes as dominant poles: 14 pF on sab, 68 pF on scd (see R12).
     - mirror_loop, Tian's probe at the bottom, middle and top of the span: worst 67.4 deg at tt, 70.1 at
       ss_cold, 64.9 at ff_hot. ic_step, ic from 1.0 to 0.6 uA and back with 1 us edges at the middle of the
       span: I_exp overshoots by 0.18, 0.05 and 0.42% of the step, with no ringing.
   * - R6
     - The S_CD copy into sab would work at another VSD than its diode, and every error of it lands on I_exp
       magnified about ten times.
     - breaks pad_err, pad_err_mc, model_err
     - scd gets its own level-shifted master, and the two followers are sized so that scd sits level with sab.
       I_exp is measured as the master's drain current.
     - conv_law prints the master's current against S_AB - S_CD: within 0.55, 0.46 and 2.27% at tt, ss_cold and
       ff_hot. pad_err 0.010, 0.27 and 0.035%. pad_err_mc worst of 10 samples 0.54%.
   * - R7
     - The I_exp master and pad copy run in weak inversion, where a small device's mismatch uses most of the pad
       limit.
     - degrades margin (pad_err_mc)
     - Master and pad copy of three W=20 L=20 units each, 1,200 um2.
     - pad_err_mc, 10 samples at tt: worst 0.54%.
   * - R8
     - At ff_hot with a low R_out, HD3 uses most of the THD limit, and gain1's offset, amplified by A1, adds HD2.
     - breaks thd_mc, thin thd
     - R_out 450 kOhm, R_int 120 kOhm, gain1's input pair of 1,000 um2 each.
     - thd with 1 mV of input offset (``--at vos=1m``): -47.2 dB at tt, -45.6 dB at ff_hot. thd_mc worst of 10
       samples -41.5 dB, the thinnest margin of the design.
   * - R9
     - The planted fault cancel_swapped leaves a short span that still fits an exponential, so a fault aimed at
       conv_err would not be caught.
     - breaks the fault check
     - The fault is to be aimed at spec:conv_span.
     - Not run yet: the fault is planted with the drawn core.
   * - R10
     - At I_C = 0.6 uA over the fixed 0.2 V span, squarer A's input goes below zero and the curve folds.
     - blocks the two-I_C curve
     - The span scales with I_C (0.12 V at 0.6 uA), G is fixed by ibias, and the test program is to take its step
       from I_C and reject a curve that is not monotonic.
     - conv_law's sweep at I_C = 0.6 uA finds the fold 170 mV below vcref at tt (160 mV at ff_hot), outside the
       0.12 V span. The two-I_C curve and the test program's rejection case have not been run yet.
   * - R11
     - Below the span the converter's input goes negative, its square grows, and the gain rises again as vc falls.
       An AGC that lowers vc on a loud input would then run vc to the rail.
     - breaks the AGC loop
     - The AGC must clamp vc - vcref at -0.25 V x I_C/1 uA, as the port table states. The project's rows
       fold_ic10 and fold_ic06 hold the fold beyond that clamp.
     - conv_law sweeps vc from 0.5 V below vcref: the fold lies 290, 300 and 270 mV below vcref at I_C = 1.0 uA
       and 170, 180 and 160 mV at 0.6 uA (tt, ss_cold, ff_hot).
   * - R12
     - The scd follower drives the S_CD master and copy gates, tens of pF once they are sized for matching, with
       a node capacitor chosen for 3 pF.
     - breaks mirror_pm once matched sizes are drawn
     - The S_CD master and copy are at their matched size from the first cut (3,600 um2 each), the scd follower
       runs at 4 uA, and scd carries 68 pF.
     - A mirror_loop run on stand-in copies, with 43 pF on scd and a 2 uA follower, gave 50 to 56 deg. With the
       fix the worst loop has 67.4, 70.1 and 64.9 deg at tt, ss_cold and ff_hot.
