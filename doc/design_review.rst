Design review
=============

The plan was reviewed before design work by reviewers who saw only the requirements and the plan. A second set of cases came from a later reading of the plan. Each row gives the failing case, its severity, the fix (or the reason for none) and the run or test that covers it.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Gate current of the 45 um input devices (10.6 pA at tt, 25 pA at ff, 70 C, measured) flows out through a pseudo-resistor above 9 GOhm and lifts xp above the output.
     - serious
     - Each chain of ten elements carries the whole gate current with no sink (C1), so xp sits above the output by the chain's drop. The first plan's 50 mV shift budget gave way to the headroom it protected, so every settling deck refuses a state with under 100 mV across the stage-1 tail (D4).
     - closed.shift_mv, closed.tail_vds_mv and closed.f_low_hz at every corner, and the crossing runs in doc/crossings.md.
   * - R2
     - A short series pseudo-resistor distorts the 1 kHz feedback current.
     - serious
     - Eight series elements. Each holds a fixed gate-to-middle voltage, so each sees one eighth of the swing.
     - thd.thd_db at every corner, and the project's row pr_hd3 on the telota_pr bench at ff (-87.5 dB).
   * - R3
     - With the outputs at vdd and reset high the pair and the loads are off, and the state can hold.
     - serious
     - Every stage-1 load is on cmc, and a small bypass from the stage-1 tail into d1, with its gate on vcm, carries the tail current whenever the pair's gates rise well above vcm.
     - startup.t_settle_us, second run (outputs held at vdd, reset high).
   * - R4
     - Load current mismatch through a weak common-mode loop gives tens of mV of output common-mode error.
     - serious
     - Whole load on cmc, and the cmc diode, loads and M5 on one finger width, length and density.
     - mismatch.cm_err_mv over 30 samples at tt. The nominal value at ss and ff is printed by the same bench.
   * - R5
     - The DDA saturates at 0.8 Vpp and lets the output common mode move.
     - serious
     - Split tails with a 2 MOhm rhigh degeneration between the sources, linear over 0.25 V. A triode MOS degeneration was tried first and failed (doc/failures.md).
     - thd.cm_ripple_mv and the per-side extremes at every corner.
   * - R6
     - An NMOS nulling resistor at the output end is cut off at the swing peaks.
     - serious
     - Rz sits between Cc and d1 with its gate on the vrz replica stack.
     - thd.thd_db at ss, loop_dm.pm_deg.
   * - R7
     - Flicker noise of short loads breaks the noise budget.
     - serious
     - Input pair at 99 um2, loads at L = 8 um, noise split by device group.
     - noise.vn_10k_nv at every corner with each group's share (vn_pair_nv and the rest). The limit is met at every corner since the fix of C4; the plan's 85 nV/rtHz target is not reached at ff (doc/attempts/noise_10k.md).
   * - R8
     - A bench can measure a dead state and pass.
     - serious
     - Every bench checks its operating point and prints an ngspice error line otherwise. Supply current comes from a reset transient.
     - The operating-point checks in every deck, and tests/test_dead_state.py, which runs the supply and closed decks with the outputs held at vdd and expects their error lines.
   * - R9
     - Phase margin in reset, with Cf shorted and Cin on the output.
     - minor
     - Nulling device sized so that its zero sits near the output pole in reset, and a 1 MOhm reset path (C6).
     - loop_dm.pm_reset_deg at every corner.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - Series pseudo-resistor elements on one gate line act as one long device and rectify the swing.
     - serious
     - Each element is a back-to-back pair in its own well, with its gate driven from its middle node through a level shifter.
     - The row pr_hd3 (benches/pr_hd3.sp, which also prints the DC walk) and thd.thd_db, read after the pseudo-resistors settle.
   * - S2
     - The mismatch bench read the offset 100 us after release, long before the pseudo-resistors let it develop.
     - serious
     - The mismatch bench reads the DC solution with reset low.
     - mismatch.vos_mv and mismatch.cm_err_mv. Since the fix of C3 every sample is read after a 600 ms settle whose last 50 ms must hold to 0.1 mV, so no sample rests on the transient fallback.

Review of the first circuit
---------------------------

The first amplifier that met its typical rows was read and probed. Each row gives the failing case, the fix made since (or what is still open) and the run that covers it. Figures are from `signoff run signoff/telota.toml` with the extracted core unless a row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 32 24

   * - No.
     - Failing case
     - Severity
     - Fix, or what is open
     - Covered by
   * - C1
     - The DC state of xp and xn rests on a pA residual (gate current less sink) through a current-limited chain.
     - serious
     - Partly open. No sink is left: each chain of ten elements carries the whole gate current at I0 near 38 pA at tt, six times the 6.3 pA it carries in the amplifier, so the state no longer rests on a residual. The shift is 86.6 mV at tt, 45.5 mV at ss and 92.2 mV at ff (nominal, 600 ms settle) and 75.9 to 99.7 mV over the 30 samples at tt, and the stage-1 tail keeps 187 mV at ss and 296 mV at ff, 1.08 V, 70 C in place of the 50 mV budget (doc/attempts/input_node_chain.md). The comparison with the lifted-rail replica loop is open (signoff/pending, input_node).
     - mismatch prints each side's shift, chain current and the tail's drain-source voltage after a 600 ms settle. closed prints both shifts and tail_vds_mv of its operating point.
   * - C2
     - No operating point at ss, and default tolerances do not resolve pA.
     - serious
     - The closed bench takes every analysis's operating point from one 500 ms transient (`optran 0 0 0 5u 500m 0`). loop_dm, loop_cm and noise run that transient with both outputs held at vcm, then start Newton from every pA node of the held state with the outputs released, so that a loop of the wrong sign is still measured at its balanced point. They refuse a Newton state more than 10 mV of input-node shift off the held one (0.7 mV at tt and 2.4 mV at ff on the nominal core). trtol = 1 in `[spice]` keeps that transient out of start-up steps where the models return nan, which stopped it at ss and in two of three tt samples at the default (doc/failures.md). Each deck reads its checks on the first point of a 50 ms run from that state and refuses a drift of either input node over 2 mV. The study in doc/op_study.md compares every abstol from 1e-12 to 1e-16, both integration methods and the transient paths with the settled state: Newton reaches the settled state where it converges directly, tighter abstol makes it fall back more often, and the short fallback lands up to 80 mV off. The closed bench's operating point is -30.9 mV at tt, -12.1 mV at ss and -86.4 mV at ff against -30.1, -12.8 and -86.4 mV after the settle.
     - The operating-point and drift checks of closed, loop_dm, loop_cm and noise at every corner, tests/test_seeds.py, and doc/op_study.md (`make opstudy`).
   * - C3
     - The mismatch bench read samples from the transient fallback.
     - serious
     - The mismatch bench releases reset at 50 us, settles for 600 ms with reltol 1e-4 and refuses a sample whose last 50 ms drift by more than 0.1 mV, or whose stage-1 tail keeps under 100 mV. At 400 ms three samples still drifted by 0.11 to 0.12 mV differentially. With the sink-free chains the chains' drops jittered by about 0.15 mV peak to peak around their settled value with the 200 us step, and one sample in 30 was refused (doc/failures.md, differential wander). The step is now held to 50 us.
     - mismatch.cm_err_mv over 30 samples, every one settled: worst 14.72 mV (sample 23) in the CI run at commit e05725e.
   * - C4
     - Noise at ff was 119 nV/rtHz, with 39 from the DDA's reference drains in d1.
     - serious
     - The reference drains go to vss, and a small tail bypass on vcm breaks the outputs-at-vdd state instead. The pair runs at 1.4 uA as 45u/1.5u, which has less gate current per um2 than 45u/2.2u.
     - noise.vn_10k_nv: 78.0 at tt, 70.8 at ss and 94.8 at ff in the CI run at commit e05725e, with each group's share printed by the bench (doc/attempts/noise_10k.md for the sink design).
   * - C5
     - The common-mode loop crossed over on a shelf at ff (55.9 deg).
     - serious
     - The DDA's degeneration, tails and cmc diode were chosen for pm_cm and cm_error together: four-unit tails of 0.4 uA, 80u/1u devices, 0.78 MOhm of rhigh at tt and a four-finger cmc diode (doc/failures.md, common-mode error from the DDA).
     - loop_cm.pm_deg at every corner (105.7 deg at ff in the CI run at commit e05725e) and mismatch.cm_err_mv over 30 samples.
   * - C6
     - Reset-mode margin of 34.7 deg at ff.
     - serious
     - A 1 MOhm rhigh in series with the reset switch, so that the feedback factor returns to Cf/(Cin+Cf) above 800 kHz. The dummy switch and its driver went with it, and the start-up rows still hold.
     - loop_dm.pm_reset_deg: 89.7 deg at tt, 85.4 at ss and 86.5 at ff on the extracted core in the CI run at commit e05725e, with the 7.5 pF Miller capacitors and the reset boost of D7.
   * - C7
     - sg13_hv_nmos in the bias and the pseudo-resistor.
     - serious
     - Every MOS device of telota_pr and telota_bias is sg13_lv. The gate-current sinks and the replica are gone (C1), and the element sinks carry 1 nA on a 0.3u/80u stack, which leaks 0.13 nA at Vgs = 0 at ff. Three earlier sg13_lv arrangements are in doc/attempts/lv_sinks.md.
     - tests/test_device_set.py, which reads every file of cir/ and names any device outside sg13_lv MOS, cap_cmim and the kit's resistors.
   * - C8
     - DDA tail in triode at the ss swing peaks.
     - minor
     - DDA devices 80u/1u in eight fingers (IC 0.08) at the same density as before.
     - thd.cm_ripple_mv at ss.
   * - C9
     - Unequal fingers against the matching rule.
     - minor
     - One 1u/8u finger for the NMOS family (loads, cmc diode, M5) at 0.2 uA each, and one 8u/4u finger for the vbp family (tail, stage-2 loads, DDA tails) at 0.1 uA each.
     - LVS of the drawn core (match), and the mismatch bench.
   * - C10
     - Noise groups by hierarchical names that an extracted netlist lacks.
     - minor
     - telota/noise.py groups the core's devices by the nets they touch, with drain and source in either order, and fails when more than 5 % of the noise power falls in no group.
     - tests/test_noise.py (hierarchical and flat netlists give the same groups), and the noise bench on the extracted core.
   * - C11
     - Result tables typed by hand.
     - minor
     - telota/datasheet.py writes doc/datasheet.md and the README's table from spec/values.csv and report.json of the last sign-off run of both configurations.
     - tests/test_results.py and tests/test_datasheet.py.
   * - C12
     - make sim stopped at the first failing bench.
     - minor
     - make sim runs every bench, reports each and fails at the end, with CORNER, TEMP and VDD as knobs.
     - make sim CORNER=ss TEMP=0.

Model, faults and sizing
------------------------

These rows came from fitting the Verilog-A model to the extracted core, planting the circuit faults and reproducing cir/ from the sizing targets. Figures are from `signoff sim` runs at tt unless a row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 32 24

   * - No.
     - Failing case
     - Severity
     - Fix, or what is open
     - Covered by
   * - M1
     - The plan puts the output pole above 3 MHz, but the fitted core has a left-half-plane zero near 282 kHz from the nulling resistor and its second pole near 889 kHz, within a decade of the differential crossover.
     - minor
     - No change. The zero gives the 101 deg margin, and the model carries both.
     - model.fz and model.fp2 at every corner (doc/model.md).
   * - M2
     - A loop of the wrong sign latches in a transient, so its bench gave no margin and a polarity slip went uncaught.
     - serious
     - loop_dm, loop_cm and noise take their operating point from Newton after a held settle, and telota/pm.py counts a positive-feedback loop's phase from -180 deg.
     - The fault cmfb_polarity (pm_cm -66.5 deg at tt), and tests/test_pm.py, which also reads a negative-feedback loop that lags 168 deg at its first point without giving it a DC gain margin.
   * - M3
     - The first Miller-node slip (nulling device on d1n) made the core's response leave two-pole form, so the model bench gave no figure under it.
     - minor
     - The planted Miller-node slip is now both Miller capacitors at a tenth of their area. It fails pm_cm, and the model bench fits the faulty core, whose dominant pole moves from 295 Hz to 2577 Hz at tt.
     - The fault miller_cap_area, and the model figures with and without it at every corner in doc/failures.md, Miller-node fault.
   * - M4
     - The nulling resistor measured 307 kOhm (3.9/gm5) against the plan's 2.5/gm5, and the vrz bottom diode runs at IC 10 against M5's 8.
     - minor
     - The nulling resistor's target is now 1.6/gm5 on the triode estimate (1.1 um, 161 kOhm at tt), with 7.5 pF Miller capacitors, for the shelf of D6 with stage 2 at 0.6 uA. make size gives it, and lists the bottom diode as the one departure.
     - tests/test_size.py.
   * - M5
     - THD at 0.8 Vpp is not set by the core. The model in the same loop gives -73.5, -70.2 and -78.0 dB against -73.6, -70.2 and -77.9 dB on transistors (tt, ss, ff), so the pseudo-resistors and capacitors that stay on transistors dominate.
     - minor
     - No change needed at 0.8 Vpp. doc/linearity.md records the model's THD up to 1 Vpp.
     - make linearity.

Review of the plan after the specification
------------------------------------------

A later review of the plan's section on the input node without thick oxide and the chopped mode gave rows D1 to D5, a reading of the landed closed-loop response gave D6, and runs of a held reset gave D7. Figures are from `signoff sim` runs on the extracted core at tt, ss and ff. The chopped mode (chop = 1) is not built yet, so D1, D2, D3 and D5 are open and stand in signoff/pending under chopped_mode.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 32 24

   * - No.
     - Failing case
     - Severity
     - Fix, or what is open
     - Covered by
   * - D1
     - In chop = 1 a stage-1 input error behind the output chopper drives a square-wave current into the Miller capacitors. Once the chain's loop settles, the ripple is about the chop = 0 output offset, and right after reset or a mode change it is the closed-loop noise gain times that.
     - serious
     - Open, because the chopped mode is not built. The chop = 0 offset that sets the settled ripple is the offset stretch row (doc/attempts/offset.md).
     - Not yet covered. Planned: chop ripple over the 30 samples at tt after the chain's loop settles, with the settle time printed, and the mode-change run.
   * - D2
     - Stage-2 flicker noise lies behind the output chopper, so the chopped noise floor misses 80 nV/rtHz below about 3 Hz, and a .noise run at the chopping frequency cannot see it.
     - serious
     - Open, because the chopped mode is not built. Planned: a 1 to 100 Hz .noise of the parts behind the output chopper added to the chopped noise estimate, and stage 2 sized for it.
     - Not yet covered. Planned: the chopped noise estimate row.
   * - D3
     - A change from chop = 1 to chop = 0 with a DC input leaves each output off by tens of mV, decaying with R Cf (4.1 ms at tt).
     - serious
     - Open, because the chopped mode and telota_clk are not built. Planned: an internal reset of about 16 clk periods on each synchronised edge of chop, ORed with rst into telota_pr.
     - Not yet covered. Planned: the mode-change row and the logic bench.
   * - D4
     - The chain's drop Ig R lifts the pair's gates and can take the stage-1 tail's headroom at ss and at the ff, 1.08 V, 70 C crossing.
     - serious
     - Every deck that settles the amplifier (closed, mismatch and the held operating point of the loop benches) refuses a state with less than 100 mV across the stage-1 tail, in place of the first plan's 150 mV shift check. The sink-free chain keeps 187 mV at ss and 296 mV at the crossing (doc/attempts/input_node_chain.md). In chop = 1 and at full-scale DC input it is not run, because that mode is not built.
     - closed.tail_vds_mv at every corner and in the crossing runs (doc/crossings.md), mismatch.tail_vds_mv over the 30 samples, and tests/test_dead_state.py.
   * - D5
     - Chopped samples settle with the chain's loop over tens of ms at a step broken at every clock edge, so 30 samples and a noise record of seconds do not fit the CI budget.
     - serious
     - Open for the chopped benches, which are not built. For chop = 0 the held operating point serves every bench that settles the amplifier, the sign-off runs and pytest run side by side, and each stage's wall and CPU time is printed by make test.
     - The stage times that make test prints in CI.
   * - D6
     - The closed-loop gain fell from 20 dB to a shelf near 13 dB from about 300 kHz to 2 MHz at every corner, because the loop gain flattened near -3 dB above the nulling zero. The 1 pF sampler on each output folds that band into its own.
     - serious
     - The noise bench prints the differential output noise from 100 Hz to 20 kHz and to 10 MHz, and the project's row output_noise_excess holds their ratio to 3 dB. The nulling devices went from 0.7 um to 1.1 um and the Miller capacitors from 3 to 7.5 pF, with stage 2 at 0.6 uA (doc/failures.md, closed-loop shelf and output noise above the band at ss). f_high is 49.6, 50.5 and 48.2 kHz at tt, ss and ff.
     - noise.onoise_excess_db at every corner: 2.13, 2.77 and 1.13 dB at tt, ss and ff, from 291, 217 and 485 uV rms to 20 kHz and 371, 298 and 553 uV rms to 10 MHz. loop_dm.pm_reset_deg: 89.7, 85.4 and 86.5 deg. Both from the CI run at commit e05725e.
   * - D7
     - A held reset cycled at up to 1.1 V p-p, with a full-scale output or an overload.
     - serious
     - Stage 2 at 1.4 uA a side in reset.
     - The reset bench's rows at every corner and at tt, 1.08 V, 0 C.
