Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it, working concrete cases by hand.
A second reading of the plan later added R11 and R12. A review of the first cut, which ran the benches at the
crossings of the specification's ranges and at the edges of its use, added R13 to R21. The model and the
datasheet's runs added R22 and R23. A review of the signed-off design, by the specification's owner and a reviewer
who had no part in the design, added R24 to R29 and the cases found sound in S2. A review of the lean design added
R30 to R33 and the cases found sound in S3, and a review of the per-cell servos by a reviewer who had no part in
them added R34, R35 and S4. A second such review of the same design, driving it as the AGC does, added R36 to
R39 and S5. A review of the range under mismatch, the audio band and the CI's time added R40, R44 and R45, and a third
review that drove the new cells as the AGC does added R46, R47 and S6. R48 records a held input DC. The runs
of R1 to R12 are those of the first cut. Where a later row changed the design, it says so, and the current
figures are in the rows R24 to R48, in S2 to S6 and in the README. Each row gives the failing case, its
severity, the fix, and the test or run that covers it with what that run showed. Unless a row says otherwise,
the figures come from the schematic, by ``signoff sim signoff/rajvga.toml BENCH --corner CORNER`` or by
``signoff run signoff/rajvga.toml``.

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
     - R_out 450 kOhm, R_int 120 kOhm, gain1's input pair of 1,000 um2 each. Superseded by the degenerated
       cells of R14 and R16.
     - thd with 1 mV of input offset (``--at vos=1m``): -47.2 dB at tt, -45.6 dB at ff_hot. thd_mc worst of 10
       samples -41.5 dB, the thinnest margin of the design.
   * - R9
     - The planted fault cancel_swapped leaves a short span that still fits an exponential, so a fault aimed at
       conv_err would not be caught.
     - breaks the fault check
     - The fault is aimed at spec:conv_span, and its patch joins squarer C's output to sab in the schematic core
       and in the layout script, so the simulated netlist changes whichever view is read.
     - ``signoff run signoff/rajvga.toml`` (extracted core): cancel_swapped caught by conv_span, 2.04 to 2.88 dB
       over the five corners.
   * - R10
     - At I_C = 0.6 uA over the fixed 0.2 V span, squarer A's input goes below zero and the curve folds.
     - blocks the two-I_C curve
     - The span scales with I_C (0.12 V at 0.6 uA), G is fixed by ibias, and the limits of the control current
       (R15) scale with I_C. The test program is to take its step from I_C and reject a curve that is not
       monotonic.
     - gain_rail at 0.6 uA from vc = 0 V to vdd finds no fall at the five corners. The project's row two_ic_curve
       (conv_law, extracted core) holds the converter against 2b^2 exp((I_i - x0)/b) at 1.0 uA over +-0.20 V and
       0.6 uA over +-0.12 V: worst 5.99% (ss_cold_rlow, 0.6 uA) and 4.08% at tt, by ``signoff sim
       signoff/rajvga.toml conv_law --corner C --samples 0`` at the five corners. The test program takes its step
       plan from I_C, and ``tests/test_testprog.py`` gives it the bare law at 0.6 uA over the 1.0 uA plan, which
       folds at -0.18 V (``tests/cases/testprog/folded_06.csv``). The program refuses it as not monotonic, and
       refuses it again when it is judged as a 0.6 uA sweep, because it is off that plan.
   * - R11
     - Below the span the converter's input goes negative, its square grows, and the gain rises again as vc falls.
       An AGC that lowers vc on a loud input would then run vc to the rail.
     - breaks the AGC loop
     - First a clamp on vc - vcref in the port table with rows on the fold. Replaced by the limits of the control
       current in rajvga_vi (R15), so no clamp is needed and the fold rows are gone.
     - gain_rail at the five corners, see R15.
   * - R12
     - The scd follower drives the S_CD master and copy gates, tens of pF once they are sized for matching, with
       a node capacitor chosen for 3 pF.
     - breaks mirror_pm once matched sizes are drawn
     - The S_CD master and copy are at their matched size from the first cut (3,600 um2 each), the scd follower
       runs at 4 uA, and scd carries 68 pF.
     - A mirror_loop run on stand-in copies, with 43 pF on scd and a 2 uA follower, gave 50 to 56 deg. With the
       fix the worst loop has 67.4, 70.1 and 64.9 deg at tt, ss_cold and ff_hot.
   * - R13
     - The converter's input scale a = Gm x 0.2 V / I_C follows 1/R of res_high_po, which reads 81.8 to 121.2 kOhm
       over the resistor crossings, so a runs from about 0.58 to 0.86 at fixed I_C. conv_err was 6.35% at ss,
       1.62 V, 0 C with res low, and conv_span 11.06 dB at ff, 1.98 V, 70 C with res high.
     - breaks conv_err at a crossing
     - Both crossings are corners of the project's configuration (ss_cold_rlow, ff_hot_rhigh), so every row holds
       at five corners in CI. The window is re-centred with 0.05 I_C more into squarer A. The aim of 5% and
       11.5 dB was not reached after three values of c and a scan of the B input and G, and stands in
       ``signoff/pending``.
     - ``signoff run signoff/rajvga.toml`` (extracted core), on the final circuit: conv_err at most 5.27%
       (ss_cold_rlow), conv_span at least 11.18 dB (ff_hot_rhigh). The crossing corners outside CI are in the
       crossings table of the README.
   * - R14
     - THD under mismatch at fs, 1.62 V, 70 C reached -39.9 dB, because gain2's undegenerated input took about
       16 mV peak at the top of the span.
     - breaks thd_mc away from tt
     - Source-degenerated input pairs in both Gilbert cells (R16). A project row holds THD under mismatch at
       ss_cold_rlow, the worst CI corner for it.
     - thd_mc, 10 samples at tt: worst -71.4 dB. thd_mc_rlow, 10 samples at ss_cold_rlow: worst -70.0 dB. The
       10-sample run at the worst crossing is in the README.
   * - R15
     - Above the span I_exp grew without limit until gain2's output pair left saturation, and the gain collapsed
       (28.1 dB at +0.31 V, -17.5 dB at +0.35 V at ss_cold). An AGC that raises vc in silence would lock at
       minimum gain.
     - breaks the AGC loop
     - rajvga_vi limits I_i near +1.05 I_C and -I_C. Slices of the pair compare I_i with shares of I_C from
       rajvga_bias, and the excess is fed back to the output.
     - The project's row rail_monotonic (gain_rail, vc from 0 V to vdd in 50 mV steps at I_C = 1.0 and 0.6 uA):
       the largest fall is 4.1e-6 dB over the five corners.
   * - R16
     - The clean output fell with the gain, because each cell's linear input was a few tens of mV: 200 mVpp asked
       at the bottom of the span gave 69 mVpp at -10.9 dB THD at tt.
     - breaks the AGC's regulated output at low gain
     - Both cells' input pairs are degenerated with res_high_po (linear input about I_ref R_S, 0.2 V in gain1 and
       0.3 V in gain2), and the diodes match the output pairs' device and current density.
     - The project's rows thd_bottom and thd_middle (thd_low bench, 200 mVpp out): worst -45.3 dB and -69.8 dB,
       both at ss_cold_rlow.
   * - R17
     - At I_C = 0.6 uA the I_exp master departed from S_AB - S_CD by up to +27.6% at the bottom of the span at
       ff_hot, because the S_CD copy worked at another VSD than its master.
     - breaks the second I_C and the two-I_C curve
     - Cascodes with their gates on the S_CD master's gate hold the master and its copy at the same VSD whatever
       sab does.
     - The project's row mirror_copy (conv_law at 1.0 uA over +-0.20 V and 0.6 uA over +-0.12 V): at most 1.62%
       (ff_hot). Under mismatch the copy's error is magnified on I_exp: two samples of conv_law at ss_cold_rlow
       (``--samples 2``) gave 4.4% at 1.0 uA and 11.2% at 0.6 uA in one of them. No row holds this.
   * - R18
     - The pad loop railed at the slow, cold corners (vcg at 55 mV at ss_cold), so it did not regulate.
     - degrades pad_err margin
     - The pad cascode is pfet_01v8_lvt. With the copy's drain held at sab, a pad at 1.0 V sat above sab at 1.62 V
       and the loop still railed, so the I_exp master got a cascode of its own and the loop now holds the copy at
       the master's drain, 0.33 to 0.45 V below vdd.
     - testpad at tpad 0, 0.5 and 1.0 V: vcg at least 0.49 V from either rail at the five corners, pad_err at most
       0.074%. pad_err_mc worst 0.67%.
   * - R19
     - gain2's tail-mirror master was degenerated by 26 kOhm, so gain2's tail grew faster than I_exp, and the
       correction moved with R and U_T.
     - degrades model_err and gain_lin at the crossings
     - The degenerated master is gone. Both cells' tails are plain copies from vgexp, and the cells carry no
       expansion. The gain-cells note gives each cell's law for the model.
     - gain_law: gain_lin at most 0.97 dB over the five corners (ss_cold_rlow).
   * - R20
     - The gain at the bottom of the span was -4.1 dB at tt, and the output common mode moved from 1.26 to 0.82 V
       over the span.
     - degrades use
     - R_int, R_out and the references set the bottom of the span near 0 dB. DC paths of the tails' size keep the
       output pairs' bias out of the loads.
     - chain_tran: 1.29 dB at the bottom of the span at tt (2.01, 0.14, -1.59 and 3.99 dB at ss_cold, ff_hot,
       ss_cold_rlow and ff_hot_rhigh). The output common mode stays within 0.06 V over the span at every corner,
       as the port table gives.
   * - R21
     - The test mux's pad-cascode loop is a feedback amplifier with no stability run.
     - breaks the specification's stability rule
     - The pad_loop bench breaks the loop between vcg_drive and vcg, tm high, at the bottom, middle and top of the
       span and tpad of 0, 0.5 and 1.0 V. The locked row pad_pm holds it.
     - pad_pm: worst 72.2 deg (ff_hot) over the five corners.
   * - R22
     - A model fitted to block simulations alone misses what the chain adds between the blocks: gain1's load,
       the interstage common mode that sets gain2's operating point, and the test mux's loss.
     - would break model_err
     - The model bench simulates the transconductor, the converter with I_i from the bench, gain1 loaded by gain2,
       and gain2 with its inputs at the interstage level that gain1 gives at the same I_i, each at the corner
       that signoff gives. Each cell's gain is a quadratic in dB of I_exp. The gain2 run also measures the mux's
       loss, 8.1e-8 dB at tt.
     - ``signoff sim signoff/rajvga.toml model --corner tt,ss_cold,ff_hot,ss_cold_rlow,ff_hot_rhigh --samples 0``:
       model_err 0.033, 0.022, 0.030, 0.020 and 0.019 dB, model_range 24.25, 22.93, 26.05, 27.85 and 21.00 dB.
       Over the whole rail at tt the model stays within 0.17 dB of the transistors between its control limits
       (-0.232 to +0.29 V), and its noise is 18.79 uVrms against 18.84 uVrms by .noise (``make records``). The
       planted fault rdeg_doubled moves model_range to 11.65 to 16.77 dB, caught at every corner.
   * - R23
     - At 1.98 V the supply power at the top of the span is 95.3 uW (ff_hot) and 91.9 uW (ff_hot_rhigh), because
       the supply current barely falls as vdd rises.
     - degrades use, outside the binding row
     - None at first. The specification binds power at tt, where it was 84.1 uW. The case is closed by R24.
     - ``signoff sim signoff/rajvga.toml power --corner C --samples 0`` at ss_cold, ff_hot, ss_cold_rlow and
       ff_hot_rhigh: 73.5, 95.3, 76.5 and 91.9 uW.
   * - S1
     - Found sound by the same review: one operating point at power-up with 1 us to 1 ms ramps and tm low, high or
       floating; tm switching; tpad at 0 and 1.0 V; 100 mVpp in at maximum gain; I_exp settling after a vc step;
       the mirror loops at 0.6 uA.
     - none
     - None needed. The power-up case is kept as the project's rows powerup_normal and powerup_test.
     - powerup (10 us ramp, tm low and high): every loop within 0.063 mV of its operating point 1 ms later at the
       five corners, settled within 88 us, idle supply current 38.1 to 40.0 uA. The other cases were not rerun on
       this design.
   * - R24
     - Power at the top of the span at 1.98 V: 95.3 uW at ff_hot and 91.9 uW at ff_hot_rhigh (84.1 uW at tt). By
       block at tt: bias 8.7 uA, vi 4.5, expmir 13.2 (6.0 in the two follower sinks), gain1 10.0, gain2 7.5, load
       0.9, pins 2.0. gain1's 4 uA tail cost 8 uA, because its reference was copied 1:1, and gain2's 2 uA of tails
       likewise.
     - breaks the product's headline over its rail
     - References at a fraction of what they set: gain1's 2.4 uA tail from 0.4 uA (1:6), gain2's two 0.625 uA tails
       from one 0.5 uA reference, the PMOS reference of rajvga_bias at 0.5 uA. Follower sinks from 3 to 1 uA each,
       with the summing-node capacitors resized to keep mirror_pm. Each branch's reason stands beside its devices,
       and the README and the datasheet give the current budget. The note "Supply power at 1.98 V" gives the
       steps.
     - Project row power_rail at the five corners, ``signoff run signoff/rajvga.toml``: 57.9, 50.5, 65.9, 52.7 and
       63.4 uW at tt, ss_cold, ff_hot, ss_cold_rlow and ff_hot_rhigh; 50.5 to 64.6 uW at the five crossings
       (``signoff sim benches/crossings/crossings.toml power --corner C --samples 0``). Supply current at the top
       of the span 31.2 to 33.3 uA (``signoff sim signoff/rajvga.toml supply_budget --corner C --samples 0``).
       mirror_pm 63.4 deg or more; noise at most 22.0 uVrms; thd_bottom at most -46.2 dB.
   * - R25
     - gain1 held 33,800 um2 of gate, more than half of the chain's 62,900 um2: 64 diode devices a side of W=300
       L=0.35 at 0.1 nA/um, about 57 pF on each diode node.
     - degrades area; blocks drawing
     - A leaner gain1: lvt diodes of W/L 1600 and an lvt output pair of W/L 3200 a side, four lvt input units a
       side, a 4 I_exp output tail in W=10 L=10 units, R_int 900 kOhm. Seven other sizings were tried on the way;
       the note on the Gilbert cells lists them with their THD, noise and range.
     - ``python3 doc/cell_area.py``: gain1 10,040 um2 of gate, the chain 41,373 um2 of gate, 2,798 um2 of resistor
       and 80,000 um2 of MIM. ``signoff run signoff/rajvga.toml``: gain_range 20.64 dB or more, thd_bottom -46.2 dB
       or lower, noise 22.0 uVrms or less, model_err 0.037 dB or less over the five corners.
   * - R26
     - Input common mode: at 1.0 V the gain fell 9.5 dB at ss_cold at every point of the span; at 0.55 V it rose
       0.8 dB (tt) to 1.6 dB (ss_cold). rajvga could not take its own output common mode.
     - degrades use
     - gain1's input pair and diodes are lvt, whose low VSG holds the diode nodes near 0.86 V at ss_cold, so the
       pair keeps 0.3 V of VDS at 1.0 V of input common mode; R_S sets the linear input.
     - Project rows gain_cm and thd_cm at 0.55 and 1.0 V, ``signoff run signoff/rajvga.toml``: the gain within
       0.41 dB (ss_cold) of its value at 0.75 V at the bottom, middle and top of the span, THD -69.0 dB or lower,
       over the five corners; gain within 0.25 dB at the crossings. The output common mode reaches 1.01 V at
       ff_hot, 10 mV above the range the rows run.
   * - R27
     - Margins that follow 1/R of res_high_po at a fixed I_C: gain_range 20.99 dB and conv_span 11.20 dB at
       ff_hot_rhigh, two_ic_curve 5.99% at ss_cold_rlow, gain_lin 1.42 dB in 1 of 10 mismatch samples at
       ss_cold_rlow.
     - thin margins; one row missed under mismatch at a corner
     - No change aimed at the resistor corner: the later mode takes it out of the window. gain_lin under mismatch at
       ss_cold_rlow is now a project row in CI.
     - ``signoff run signoff/rajvga.toml``: gain_lin_rlow_mc 1.16 dB (sample 10), met with 0.04 dB to spare;
       gain_range 20.64 dB and conv_span 11.18 dB at ff_hot_rhigh, two_ic_curve 5.75% at ss_cold_rlow. The range
       and the span are thinner than before; conv_margin in ``signoff/pending`` holds the converter's aim.
   * - R28
     - Output DC against gain: with a quiet input the differential output DC changed over the span by 59.4 mV in
       the worst of 10 samples at tt, and a vc step across the span with a tone playing gave DC steps of 27 to
       41 mV. The chain's input offset, 0.3 to 6.3 mV, was multiplied by a gain of 1.2 to 18.8.
     - breaks the AGC in use (a click at every attack and release)
     - A DC servo, rajvga_servo: the output loads' centre taps into a sense pair at about 0.065 nA, a floating
       16 pF integrator, and a degenerated PMOS pair that corrects gain1 at its diode nodes. Its corner is 1.0 to
       1.4 Hz at the bottom of the span and 13 to 26 Hz at the top. The note on the DC servo gives the design.
     - ``signoff run signoff/rajvga.toml``: dc_span_mc 0.37 mV (10 samples at tt); lf_droop 0.28 dB or less over
       the five corners; servo_startup_mc 61.6 ms (10 samples at tt, against 200 ms); the powerup rows 0.056 mV
       or less. At the fs crossing (fs, 1.62 V, 70 C, res low) the servo has almost no loop gain, which
       ``signoff/pending`` lists with seven attempts in the note.
   * - R29
     - Supply rejection: vdd - vgexp carried -43.5, -29.1 and -9.3 dB of vdd's ripple at 100 Hz, 1 kHz and
       10 kHz, because the sab and scd capacitors returned to vss; 10 mV at 10 kHz moved the gain by 1.64 dB pp;
       the differential output from vdd referred to the input was -31.3 dB at 10 kHz, worst of 10 samples at tt.
     - degrades use (ripple becomes gain modulation and output noise)
     - Summing-node capacitors returned to vdd (29 and 115 pF); followers in their own p-wells in deep n-well with
       their bodies on their sources; the DC servo takes the output offset that the rest rode on. The note on
       supply rejection gives the design.
     - ``signoff run signoff/rajvga.toml``: supply_rej_mc -70.2 dB (10 samples at tt, 100 Hz to 10 kHz);
       gain_vdd_sens 0.047 dB pp or less at the top of the span over the five corners; mirror_pm 63.4 deg or
       more. ``signoff sim signoff/rajvga.toml supply_gate --corner tt --samples 0``: vdd - vgexp at -45.2,
       -45.1 and -42.3 dB at the top of the span. Below the top the gain moves more (0.114 dB pp at the bottom
       at tt, ``vdd_ripple --at vcpoint=-0.2``), and at the top at two crossings (0.073 dB at ss_hot), which
       ``signoff/pending`` lists with six attempts in the note.
   * - S2
     - Found sound by the review of R24 to R29: the gain within 0.65 dB from 0.6 to 0.9 V of input common mode at
       tt, ss_cold and ff_hot; recovery from ten times the normal input for 3 ms within the first cycle; no glitch
       beyond R28's offset step when vc moves with a tone playing; every device saturated at both ends of the span
       at four corners, but for the lower segments of stacked devices, the control-limit sinks and the I_exp
       cascode.
     - none
     - None needed.
     - The input common mode is now held from 0.55 to 1.0 V by R26's rows. The overload recovery, the vc glitch
       and the saturation survey were not rerun on this design.
   * - R30
     - vc stepped from the bottom to the top of the span in 1 us with a quiet input, 10 samples at tt: the output
       DC jumped 4.7 to 95.3 mV and decayed with the servo's time constant; a 20 ms ramp gave 4.4 to 46.0 mV. The
       one servo cancelled gain2's offsets at gain1's diode nodes, as an offset divided by gain1's gain.
     - breaks the AGC in use (a thump at every attack)
     - A servo for each cell, rajvga_servo1 and rajvga_servo2, each sensing its own cell's output and correcting
       at its own diode nodes. gain1's sinks became stacks of three weak-inversion devices, because the
       degenerated sinks' mismatch did not grow with I_exp as the cell's other offsets do. The note on the DC
       servos gives the design and nine attempts.
     - ``signoff run signoff/rajvga.toml``: dc_step_mc 1.13 to 3.21 mV (10 samples at tt, against 5 mV; the
       2 mV aim is missed), dc_ramp_mc 0.17 to 1.79 mV (against 2 mV), dc_span_mc 0.077 mV or less. Outside CI,
       ``signoff sim benches/crossings/crossings.toml dc_step --corner ss_cold_rlow,fs_hot_rlow --samples 10``:
       see the README's mismatch table. servo_startup_mc is missed, 232 ms against 200 ms, with seven attempts in
       the note and a row in ``signoff/pending``.
   * - R31
     - THD at 100 Hz, 200 mVpp out, top of the span: -52.8 dB at tt and -49.7 dB at ss_cold_rlow, from the sense
       pair's tanh and the loop's gain at 100 Hz.
     - degrades audio at low tones
     - Servo loops at a lower gain (corners 1.3 to 1.6 Hz at the bottom of the span and 3.9 to 5.7 Hz at the top,
       24 pF integrators), servo1's sense wells on vdd. What remained was second harmonic from the sense stages'
       pA mirrors, which act as log-domain filters on the tone's current swing.
     - ``signoff run signoff/rajvga.toml``: thd_100 -56.3 dB (ss_cold_rlow) to -60.2 dB, -58.1 dB at tt (against
       -55 dB; the -60 dB aim is missed); at 400 mVpp -54.5 dB at tt and -52.9 dB at ss_cold_rlow; lf_droop
       0.16 dB or less; noise 24.5 uVrms at ff_hot_rhigh.
   * - R32
     - The servo's integrator loads stacked their VSG on the corrector's: the corrector tail sat 7 mV under VDSAT
       at ff_hot, and at fs, 1.62 V, 70 C, res low the loop lost its DC gain (0.3 dB of attenuation), so the
       output DC moved 44.5 mV over the span under mismatch.
     - breaks the servo at a crossing, a margin of a few mV at a CI corner
     - A mirror-loaded OTA on a replica node: the corrector's reference is a replica finger over a resistor, and
       the mirror runs at the replica's current density, so no weak-inversion VSG stacks on another.
     - ``signoff run signoff/rajvga.toml``: servo_atten 57.0 dB or more at the five corners; outside CI 55.0 dB or
       more at the five crossings. servo_headroom (design bench, ten corners): servo1 121 mV or more above VDSAT;
       servo2 72 mV or more but at sf_cold (31 mV) and fs_hot_rlow (28 mV), listed in ``signoff/pending``.
       dc_span at fs_hot_rlow under mismatch: see the README's mismatch table.
   * - R33
     - gain1's diodes held 109 mV of VSD at ff_hot (3.7 U_T) and 56 mV at fs_hot_rlow (1.9 U_T).
     - thin margin; the translinear copy distorts where it fails
     - Ten lvt diodes of W=100 L=2 a side (W/L 500), where lvt's threshold peaks against length, and an output pair
       of W/L 4160 that keeps the gain range. The note on the Gilbert cells gives eight attempts.
     - ``signoff sim benches/crossings/crossings.toml gain1_diodes --corner`` (ten corners): 4.39 U_T or more,
       least at fs_hot_rlow. thd_bottom -43.7 dB at ss_cold_rlow and -46.6 dB or lower at the nine other corners:
       the -45 dB asked of the margin is missed at one corner, listed in ``signoff/pending``. gain_lin_rlow_mc
       rose to 1.22 dB, missed, with three attempts in the note.
   * - S3
     - Found sound by the review of R30 to R33: the settled output DC over the span under mismatch; recovery from
       ten times the normal input at 1 kHz and at 100 Hz; headroom of every gain-cell device at four corners; the
       README's THD at 1 kHz.
     - none
     - None needed.
     - Not rerun on this design: the overload recovery and the gain-cell headroom survey. The settled output DC
       is the row dc_span_mc, and the THD at 1 kHz the row thd.
   * - R34
     - A 50 Hz tone at the top of the span, 200 mVpp out: THD -54.1 dB at tt, -52.1 dB at ss_cold_rlow, -53.3 dB at
       ff_hot, -52.5 dB at ss_hot, -55.6 dB at fs_hot_rlow, mostly second harmonic (-50.2 to -43.1 dB at 400 mVpp).
       It grows about 4 dB from 100 Hz down to 50 Hz, and thd_100 tests 100 Hz only.
     - degrades audio at the bottom of the tone band
     - Not fixed here. The second harmonic is the servos' (see R31); the start-up capacitors from md to vr lower
       the sense mirrors' pole further. A start-up aid that ties md to vr only at power-up, or a sense pair that
       compresses less at the taps, are the leads. Listed in ``signoff/pending``.
     - A review deck outside the project's benches (200 mVpp and 400 mVpp at 50 Hz, tt, ss_cold_rlow, ff_hot, ss_hot
       and fs_hot_rlow, schematic blocks with the extracted core).
   * - R35
     - The bottom of the span at 400 mVpp out, 50 Hz: THD -39.8 dB at tt, the gain cells' third harmonic (-51.8 dB
       at 200 mVpp). The denser diodes of R33 cost about 1 dB of it.
     - low: the specification binds 200 mVpp, but the AGC's 400 mVpp at the bottom sits on the -40 dB line
     - Not fixed here; listed in ``signoff/pending`` with thd_bottom_margin.
     - The same review deck at tt.
   * - S4
     - Found sound by the review of the per-cell servos: a tone playing while vc steps and ramps over the span
       (1 kHz: 0.147 mV of DC move, the same as the design bench dc_step_tone; 50 Hz: 0.21 mV averaged over a
       period); the 50 Hz gain within 0.37 dB of 1 kHz; ten times the normal input for 10 ms at 1 kHz and 100 Hz
       (DC within 1 mV 10.6 and 17.3 ms after the burst starts, no wind-up); an AGC-like pattern of ten moves in
       200 ms (1 us releases 0.79 to 2.51 mV and 20 ms releases 0.66 to 1.47 mV over 5 samples at tt, no
       build-up); the servos' attenuation and corners at ff_hot, fs_hot_rlow and ss_hot.
     - none
     - None needed.
     - Review decks outside the project's benches, tt nominal unless stated; the tone cases were not run under
       mismatch or at other corners, nor the overload away from the top of the span.
   * - R36
     - The gain range under mismatch at ff_hot_rhigh: 19.09 to 21.42 dB over 10 fixed-seed samples, five under
       20 dB (nominal 20.29 dB); 22.28 to 25.24 dB at tt. The bottom of the span moves most (+2.0 dB in the worst
       sample, +0.85 dB at the top), where I_exp is a small difference of two sums, so an additive error in I_exp
       narrows the range; the cause was inferred, not traced.
     - high: the 20 dB range is the headline figure, and no row holds it under mismatch
     - The gain cells' loss of range cut by 1 dB, and a row that holds 20 dB in every sample at the five CI
       corners (R40); the internal bias that makes every current track res_high_po is the lever for the aim.
     - A review deck outside the project's benches (the 1 kHz gain at the top and the bottom of the span, 10
       samples at ff_hot_rhigh and at tt, schematic blocks with the extracted core).
   * - R37
     - Sleep by the supply: after vdd drops to 0 V for 100 ms and returns in 10 us at the top of the span, the
       output DC swings -13.4 to -17.4 mV (5 samples at tt), peaks 26 ms after the supply returns, and is within
       5 mV after 75 to 90 ms and within 1 mV after 129 to 162 ms. A 1 ms drop gives 5.7 mV, within 5 mV after
       3.6 ms. At the bottom of the span the move is 4.4 mV or less. The gain is within 0.5 dB 0.85 ms after the
       supply returns in every case.
     - medium: at each wake the next stage and the AGC's detector see a thump of about 15 mV against 200 mVpp
     - Not fixed here; the servos' sense stages restart from their pA bias, as in the start-up row. The
       power-down mode with integrators that keep their charge is the planned fix; listed in ``signoff/pending``.
     - The same review, a wake deck at tt (six cases, and 5 samples for the 100 ms and 1 ms drops at the top);
       ibias and ic follow the rail in the deck, a source outside the IP.
   * - R38
     - THD at 10 kHz, 200 mVpp out: -66.4 dB at tt and -61.0 dB at ss_cold at the top of the span, mostly third
       harmonic, against -83.3 and -85.1 dB at 1 kHz; -54.1 dB at the bottom at both corners. At 400 mVpp the
       bottom gives -40.6 dB at tt and -39.7 dB at ss_cold, over the -40 dB line, as R35 at 50 Hz.
     - low: inside the -40 dB that binds 200 mVpp, but the top of the tone band loses 17 to 24 dB of margin
     - Not fixed here; the bottom at 400 mVpp joins R35 in ``signoff/pending``.
     - The same review, a 10 kHz THD deck at tt and ss_cold, top and bottom of the span.
   * - R39
     - A 100 Hz tone that starts from a quiet input moves the output DC by 2.56 mV over about 300 ms at the middle
       of the span and 0.92 mV at the bottom: the servos rectify the tone, the mechanism of R31.
     - low: a slow drift under the AGC's detector, inside the step rows' bounds
     - Not fixed here; it falls with the servos' second harmonic (R34).
     - The same review, the control runs of an overload deck at tt.
   * - S5
     - Found sound by the second review of the per-cell servos: a 1 kHz tone at 200 mVpp while vc steps and
       ramps over the span moves the output DC by 0.44 mV or less at ss_cold_rlow and fs_hot_rlow, and by 0.79
       to 3.03 mV (step) and 0.31 to 1.91 mV (ramp) over 5 samples at tt, with 0.053 dB or less of gain overshoot
       and no reversal beyond 0.006 dB; the gain at 10 kHz within 0.17 to 0.36 dB of 1 kHz at the ten corners,
       the same at the bottom, middle and top within 0.08 dB, and a -3 dB bandwidth of 33 to 55 kHz; ten times
       the normal input for 10 ms at the bottom and middle of the span, DC back within 1 mV 1 ms after the burst
       at 1 kHz, no wind-up or latch; a dip from 1.8 to 1.62 V for 1 ms, gain back within 0.5 dB in 0.5 ms.
     - none
     - None needed.
     - Review decks outside the project's benches, tt nominal unless stated; not run: the tone steps under
       mismatch at the crossings, overload and sleep at other corners, and the range under mismatch at corners
       other than ff_hot_rhigh and tt.
   * - R40
     - The range under mismatch: 19.09 to 21.42 dB over 10 fixed-seed samples at ff_hot_rhigh (five under 20 dB,
       nominal 20.29 dB), 21.03 to 24.09 dB at ss_cold and 22.28 to 25.24 dB at tt. All of the spread is in
       I_exp(top)/I_exp(bottom): at the bottom I_exp is about 180 nA, the difference of two sums near 3.3 uA, and
       the gain cells took a fixed 2.07 dB off twice the converter's span in every sample. Traced at ff_hot_rhigh by
       keeping one block's mismatch at a time: the core 0.59 dB sigma, the S_CD copy 0.33, rajvga_bias (I_A and
       I_B) 0.26, rajvga_vi 0.08.
     - high: the 20 dB range is the headline figure, and no row held it under mismatch
     - The cells' loss cut from 2.07 to 1.02 dB at ff_hot_rhigh (2.35 to 1.39 dB at tt): cascodes over gain1's
       sink stacks, a cascoded tail master and cascoded sources in gain2 (note on the Gilbert cells). Four
       converter attempts (G at 1.2 uA, the I_C mirror at four times the area, and both) halved the core's share
       but moved the worst sample by -0.03 to +0.14 dB, and were not kept (note on the converter law). The aim of
       21 dB at every sample is missed at ff_hot_rhigh, 20.13 dB; ``signoff/pending`` lists it. The cells' new
       devices moved every later device's mismatch draw, and on the new draw dc_step_mc and dc_ramp_mc miss (the
       earlier cells on the same draw miss them too), listed in ``signoff/pending`` (note on the DC servos).
     - gain_range_mc on gain_band, 10 samples at the five CI corners: 20.13 to 22.47 dB at ff_hot_rhigh (mean
       21.17, sigma 0.67), worst 21.85 dB at ss_cold, 23.24 at tt. Outside CI, ``signoff sim
       benches/crossings/crossings.toml gain_band --corner ss_hot,ff_lowv_hot,ff_cold,sf_cold,fs_hot_rlow
       --samples 10``: 21.49 dB worst, at ss_hot. The trace is a deck outside the project's benches on the run
       folders of ``signoff sim signoff/rajvga.toml gain_band --corner ff_hot_rhigh --samples 10``.
   * - R44
     - The chain's bandwidth fell to 33 to 55 kHz with gain1's 900 kOhm interstage, and the cascodes of R40 added
       their junctions there: the gain at 10 kHz sat 0.44 dB under 1 kHz at ss_cold and 0.50 dB in the worst of 10
       samples at the ss_hot crossing. About 0.39 dB of it is the interstage pole, which servo1's sense pair (about
       3 pF a side) and gain2's input pair set with the loads.
     - thin margin for drawing
     - The sink cascodes drawn as fingers that share each drain, which took 0.05 dB off. A smaller sense pair
       would cost the output DC step (R40's finding on the draw).
     - audio_band on gain_band (10 kHz against 1 kHz at the bottom, middle and top of the span, five CI
       corners): 0.39 dB worst, at ss_cold; 0.46 dB worst of 10 samples at the ss_hot crossing (the run of R40).
   * - R45
     - A clean-clone ``.ci/run`` took 39 min of wall time and about 12,000 s of CPU on 8 cores; on a 2-core machine
       it would run past 100 of its 120 minutes. Every DC point and operating point failed 50 to 150 direct Newton
       iterations before gmin stepping converged it, the sparse solver ran every deck, conv_law and testpad carried
       the whole gain chain and its servos through their DC sweeps, testpad and testprog ran one deck twice, and
       rdeg_doubled reran the model bench at five corners.
     - high: breaks delivery on a smaller machine
     - Direct Newton cut short and skipped before gmin stepping in the DC decks; KLU in every deck but the .noise
       ones; conv_law and testpad without the gain cells and servos, which draw no DC current from vgexp; one
       testpad run serves pad_err and the test program; rdeg_doubled caught by conv_span on conv_law; longer
       largest steps where the figure does not move (thd_low_tone, vdd_ripple at 100 Hz, dc_step). No row,
       corner or sample count was dropped, and every bench's figures were compared before and after at two
       corners.
     - ``.ci/run`` on a clean clone of 252df6b, empty HOME, 8 cores and nothing else running: exit 0 in 9 min 39 s
       of wall time and 4,427 s of CPU (user plus system, ``/usr/bin/time``), SIGNOFF OPEN for rajvga and SIGNOFF
       PASS for rajvga_core, 252 tests passed (the README gives the split).
   * - R46
     - At the bottom of the span and 400 mVpp out, gain1's new sink cascodes leave saturation on the signal's
       peaks at the hot crossings: 46 mV of VDS at least at ff_lowv_hot (vdsat 48 mV, 4 U_T 118 mV), 83 mV at
       fs_hot_rlow and 91 mV at ss_hot, from 148 mV at the operating point. The cascode and the stacks share the
       interstage common mode, about 0.23 V there, with the swing. THD at 1 kHz is -38.7 dB against -40.1 dB
       with the earlier cells, and -37.8 against -39.6 dB at 10 kHz. At the middle and top of the span the
       cascodes keep 133 mV or more.
     - thin margin: outside the 200 mVpp that the rows bind, and it deepens the 400 mVpp item of R35 and R38
     - Not fixed here. The room under the interstage common mode is the limit: a narrower cascode takes VDS
       from the stacks, and a higher common mode costs gain2's input tails at ss_cold. Listed in
       ``signoff/pending``.
     - The third review, a headroom deck and a 400 mVpp THD deck outside the project's benches (nominal,
       schematic blocks with the extracted core), at tt, ss_cold, ss_cold_rlow and the crossings but ff_cold.
   * - R47
     - gain2's new source cascodes, gates on the reference line, keep 186 to 207 mV of VSD at the bottom of the
       span at fs_hot_rlow and 98 mV at least under a 400 mVpp tone (vdsat 67 mV, 4 U_T 118 mV), while the
       sources below them keep 532 to 614 mV.
     - thin margin
     - Not fixed here. A regular-VT cascode on the same gate line takes its VSD from the sources (39 mV left at
       the top of the span at ff_lowv_hot, tried on a copy); a gate bias of its own is the fix. Listed in
       ``signoff/pending``.
     - The same headroom deck of the third review.
   * - S6
     - Found sound by the third review, driving the part as the AGC does on the cells of R40: after every full
       or part-span step of vc with a tone playing, the gain is within 0.1 dB in the first full 1 ms window,
       with at most 0.005 dB of overshoot and no reversal; the output DC moves by 0.61 mV on a full-span step
       against 0.49 mV with the earlier cells, as the wider range predicts; after vdd drops to 0 V for 100 ms,
       the output DC peaks at -15.8 mV and is within 5 mV after 84 ms, inside R37's spread; 10 kHz within
       0.354 dB of 1 kHz at ff_lowv_hot at the bottom of the span; gain2's tail master and its cascode keep 381
       mV or more.
     - none
     - None needed.
     - Review decks outside the project's benches, nominal, at tt unless stated; not run: ramps of vc, the 1 ms
       supply drop and the start-up, THD from 50 Hz to 10 kHz at 200 and 400 mVpp over the span, headroom at
       ff_cold, and any of these under mismatch.
   * - R48
     - At ss_cold, top of the span, an input DC held beyond the servos' range latches servo1 at its rail, output
       saturated, after removal.
     - outside the rows
     - Datasheet and README: AC-couple the input.
     - Review decks outside the project's benches.
