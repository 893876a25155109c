Nutrad design review
====================

The plan was reviewed once before any design work (DR1 to DR11), we reviewed it a second time
ourselves (S1), and the first cut was reviewed once its first whole run had landed (FR1 to
FR10). Cases found later in runs outside CI are L1 on. Every case below was shown with a
failing case, and the plan was fixed before the circuits changed. No limit was eased.

Severity is high where a binding row fails or a block cannot work, medium where a row or a
margin is at risk, and low for the project's own order. Status is that of the current
circuit. "The CI run" is ``.ci/run`` on a clean clone of commit c57e8c8 on 2026-12-27, with
buf_in and buf_out extracted and the other blocks as schematics; every other figure names its
run.

.. list-table::
   :header-rows: 1
   :widths: 26 8 26 20 20

   * - Case
     - Severity
     - Fix, or the reason for none
     - Test or run
     - Status
   * - DR1. The output stage had no off control. At code 255 in BIAS the output PMOS sources
       into the soft clamp, and in OFF O1 floats and the PMOS leaks against the 100 nA row.
     - high
     - OFF (not EN, or CLAMP) from the bias block pulls O1 to VDD. The sink's gate is grounded
       in power-down (it follows EN since FR5).
     - ipd, entered from ON at code 255; wake, VOUT during BIAS
     - Met. ipd 31.5 nA at fast (the CI run).
   * - DR2. The kit's bulk-drive factor is about 0.12, not 1/3. A small pair 2 puts the offset
       sigma at code 192 above 6 mV, and gm1 = gmb2 needs about 8 times pair 1's device current.
     - high
     - Pair 2's current set from the measured gmb/gm, with the replica's share counted apart.
       Pair 2, the sinks and the mirror loads sized for the offset budget, and Cc from gm1.
     - gmb (one device); offset (30 samples at typical)
     - Met. gmb/gm at 0.1 uA and 0.1 V reverse well bias: 0.179 typ, 0.171 slow, 0.193 fast
       (gmb bench); offset sigma 3.92 mV over 30 samples (the CI run).
   * - DR3. Plain Miller compensation lets the UGF fall by about a quarter within 50 mV of a
       rail at fast, because the output device leaves saturation there.
     - high
     - Indirect compensation: Cc from VOUT to CC, the source of the output-side NMOS cascode
       (F1).
     - loop at 0.05 V and VDD - 0.05 V, every corner
     - Met. ugf_flat 9.7, 18.5 and 11.7 % and pm at least 77.9 degrees (typ, slow, fast; the CI
       run).
   * - DR4. The loop grid could step over the hand-over, and the overlap of the two pairs at
       slow was thin.
     - medium
     - Loop levels 10 mV apart with 0.5 V on the grid (post/loop.py refuses any other); a 5 mV
       handover sweep; VSW referred to VDD; G2 free to reach VSS.
     - handover (vbs_rev_min_mv at least 0 mV, project row; vsd_tail1_min_mv); loop
     - Met. handover_vbs 131.6, 90.8 and 188.7 mV (typ, slow, fast; the CI run).
   * - DR5. The wake-up overshoot was neither designed nor measured. The last 0.45 V of a wake
       to code 255 is a linear approach that overshoots by several LSB at 55 degrees of phase
       margin.
     - medium
     - Output-stage gm for a non-dominant pole at least 3.2 times the UGF. The wake bench prints
       overshoot_lsb (stretch project row).
     - wake at codes 255, 8 and the code where the hand-over starts
     - Met. The overshoot is 0.0004, 0.165 and 0.0002 LSB (typ, slow, fast; stretch row, the CI
       run), the worst at slow at the hand-over code; under 0.001 LSB at codes 8 and 255.
   * - DR6. READY was a blind count, so a READY before VOUT was valid passed.
     - high
     - READY defined as wake-up complete; N_SETTLE set from the slowest full-scale rise with
       margin; the error at READY printed.
     - wake (ready_err_lsb at most 0.5 LSB, project row, every corner)
     - Met. ready_err_lsb at most 0.0002 at every corner (the CI run), with READY after 8 bias
       and 18 settle cycles.
   * - DR7. The model comparison was circular, so inl_err_lsb could never fail.
     - high
     - The model bench runs the whole analog top on transistors, apart from the block runs that
       fill the model's tables, and compares code by code.
     - model row; the model-moving circuit fault
     - Met. The model bench steps the connected top through every code in transients of its
       own and compares with the model built from the string alone and the buffer alone:
       model_inl 0.024 LSB at typ (the CI run). The fault tree_levels_reversed moves the
       model's tap table and is caught by step_start.
   * - DR8. The current at code 255 was over 9 uA once the replica and the 1 MOhm load were
       counted.
     - high
     - Budget at code 255 with the load and a 1:4 replica.
     - iq at codes 8, 128 and 255, from a transient
     - Met. iq 7.52 uA at typ (the CI run), after the fold's sinks rose to 1.2 uA.
   * - DR9. The buffer's INL budget did not add up, because the endpoint fit turns a mid-range
       step into about half of it.
     - high
     - Pair-to-pair step at most 0.5 LSB, loop gain at least 72 dB at codes 8 and 255, CMRR at
       most 0.1 LSB.
     - linearity at every corner; loop (a0_db_code8, a0_db_code255)
     - Met. INL 0.016, 0.005 and 0.050 LSB (typ, slow, fast; the CI run). The loop gain at code
       8 stays short of the plan (FR7).
   * - DR10. The speed budget's lines were wrong (slew in pair 1's range, the string's
       resistance at slow, the loop slowest when hot).
     - medium
     - Lines restated; small-signal settling judged at fast, the tree at slow.
     - step at every corner
     - Met. settle 4.07, 4.08 and 3.25 us (the CI run), the 6 us stretch too since the Miller
       capacitor went to 1.2 pF (FR6).
   * - DR11. CI could not fit 30 minutes with 248 cold operating points a sample.
     - medium
     - Linearity as two DC sweeps composed (string and tree, then the buffer), held to the
       connected top by lincheck; transients capped; the clock stops after the wake-up; CPU
       time per bench in the README.
     - CI wall time
     - Open. ``.ci/run`` took 44.7 min on 8 cores on a clean clone (the CI run; ``ci_time`` in
       signoff/pending). The macro transients (func, the wake codes, iq and ipd, 22 to 26 min
       each while sharing the cores) set the length; the README lists each bench's time.
   * - S1. No defined state when the supply rises with PD low. A PMIC that holds PD low during
       the ramp can start the flops in ON, with EN high, CLAMP low and READY high while the bias
       and the string still settle.
     - medium
     - The power-up rule in the datasheet's pins: PD high while VDD, DVDD, VREF and IBIAS rise,
       falling only once all are valid, and PD the sequencer's only reset. No power-on reset is
       built, because a flop's state after a supply ramp in ngspice shows nothing about silicon.
     - None by simulation. Every macro bench starts with PD high.
     - Closed.
   * - FR1. ``option klu`` breaks the macro: the function bench's operating point at slow fails,
       and the wake record at fast stops at a clock edge.
     - high
     - KLU dropped from every deck that does not converge with it at every corner. The wake
       bench runs its three codes side by side.
     - wake, func, ipd and lincheck at typ, slow and fast
     - Fixed. KLU is gone from every macro deck and from step and offset; the three wake codes
       run side by side. The powered-down operating point at slow still failed until a pull-down
       held each code NOR's stack node and every node got a 10 pS and 1 fF floor
       (doc/failures.md). wake, func, ipd and lincheck ran at every corner they are judged at
       (the CI run).
   * - FR2. The pair-2 feed was far too slow: about 310 um\ :sup:`2` of gate on a diode fed by
       nanoamps. VOUT crept after READY at the hand-over code, and the UGF notched across the
       hand-over at slow.
     - high
     - Short, narrow feed mirrors, and a keep-alive current from PB into the switch's diode.
     - wake and a step (step_ho, project row) at the code where the hand-over starts, found by
       the handover sweep at each corner; loop at every corner
     - Mended. The feed follows within a few hundred ns, and the loop has no notch across the
       hand-over. The slow tail that was left at the start of the hand-over went with L1 (G2
       set from the input): lincheck_top 0.004 LSB and step_ho_settle 2.26 us at slow (the CI
       run).
   * - FR3. Pair 2's idle nodes were held by leakage alone. At 0.05 V its wells sat below their
       sources, outside the handover row's window, and the loop and handover operating points
       needed the transient fallback.
     - high
     - Keep-alive current into the feed; a power-down pull-down on every idle node of the input
       stage; the handover bench prints the well-to-source voltage.
     - handover over the whole range (vbs_all_min_mv, ijunc_pa) and in power-down (vbs_pd_mv)
     - Mended. In power-down S2, G2, WR and x are held at VSS with the wells near VSS (vbs_pd_mv
       about 0). Below the hand-over the keep-alive share runs with the wells forward-biased by
       up to 165 mV at typ (ijunc_pa 3.1 pA, a lone pair-2 device at that bias), stated in the
       datasheet; where pair 2 carries the signal the handover row holds. Each S1, F1 and F2
       pull-down was dropped again, since it put the supply across short PMOS and raised the
       power-down current. At slow, 58 of the loop bench's 102 operating points are still
       found only by ngspice's transient operating point (the CI run), which the loop and handover benches
       now run for 500 us: two runs by different paths then agree within 0.25 kHz at every
       level, where the default 10 us had left up to 3 % between them (doc/failures.md).
   * - FR4. Pair 1's tail was in triode once the switch held the tail, so pair 2's UGF moved
       against pair 1's with the corner.
     - high
     - The tail at W/L 4 in weak inversion; pair 2's ratio set for the mean gmb/gm.
     - loop at typ, slow and fast; handover (vsd_tail1_min_mv)
     - Mended. A probe of the feed at fast showed DIBL in the short NMOS mirrors doubling pair
       2's share, so they went back to L = 10 um. The pair-2 share, set from the loop at three
       corners, gives ugf_flat 18.5, 9.7 and 11.7 % (slow, typ, fast; the CI run, buf_in and
       buf_out extracted).
   * - FR5. The clamp release starved NB. The pass device joined the output sink's grounded gate
       to NB, NB dropped for about 2 us, and the wake to code 8 overshot.
     - medium
     - The output sink's gate follows EN, not OFF.
     - wake at code 178, typ, with NB saved (a copy of the wake deck)
     - Mended. Across the release NB moves by -1.0 and +6.3 mV and VOUT leaves ground within
       0.3 us of CLAMP falling.
   * - FR6. The slew rate is 0.13 to 0.15 V/us (0.2 uA into 1.5 pF). The step misses the 6 us
       stretch, and READY comes soon after VOUT settles at code 255.
     - medium
     - The Miller capacitor at 1.2 pF: slew and UGF up by a quarter with no added current; the
       phase margin keeps over 20 deg above its row. READY after 20 settle cycles (18 since BIAS
       went to 8).
     - step and loop at typ, slow and fast; wake (ready_err_lsb)
     - Fixed. The 64 to 192 step settles in 4.07, 4.08 and 3.25 us (typ, slow, fast), so the
       6 us stretch is met; ugf_flat 9.7, 18.5 and 11.7 %, pm 77.9 to 81.9 deg; READY comes with
       VOUT within 0.0002 LSB (the CI run, buf_in and buf_out extracted). At the crossing of tt
       with wcs passives the step takes 4.41 us (make crossings, doc/crossings.md).
   * - FR7. The loop gain at low codes is short at fast, so the offset at code 8 exceeds that at
       code 64.
     - medium
     - None in the circuit. At code 8 VOUT is 31 mV, where any sink to VSS is in triode (a
       weak-inversion sink saturates only above about 0.1 V), so the output stage's gain falls
       there by construction; the row it moves, inl, keeps a margin of 0.91 LSB.
     - linearity at the fast, hot, 1.08 V crossing (make crossings, doc/crossings.md)
     - Checked, accepted. INL 0.088 LSB at ff, 1.08 V, 85 C and 0.050 LSB at fast (make
       crossings), met. The loop gain at code 8 is 58.2, 64.2 and 41.6 dB at typ, slow and
       fast (the loop bench's a0_db_code8, the CI run).
   * - FR8. ``make test`` ran pytest only, and the test command was a separate script.
     - low
     - ``make test`` runs pytest, then ``signoff run`` on every configuration in signoff/, then
       prints signoff/pending, and fails if any of them fails. .ci/run calls it.
     - .ci/run
     - Done. ``.ci/run`` ran ``make test`` whole on a clean clone.
   * - FR9. Two document folders both held review tables.
     - low
     - One folder, doc/, and this one table.
     - read
     - Done.
   * - FR10. Files opened with essays on ports, states and reasons; the ``por`` pending key named
       no part of the specification; the seqcheck bench had no row.
     - low
     - Headers trimmed to what the format requires, with a design note per block and the
       measurement definitions in doc/. The power-up rule stands in the datasheet and ``por``
       is gone. seqcheck gets project rows.
     - seqcheck at typ, slow and fast
     - Done. Circuit files and decks keep their title lines. The seqcheck rows hold
       (ready_us 27.50 after the settle count changed; signoff sim at typ).
   * - L1. At slow the hand-over code woke in 40 us; the bench read an unsettled record.
     - high
     - G2 set from the input at constant current; slope test on final values.
     - wake_ho (100 us record)
     - Fixed: 27.5 us at every corner.
   * - L2. INL 1.47 LSB at fast transistors with rhigh at wcs: the folding nodes followed the
       resistor corner.
     - high
     - Boosted cascodes hold F at an NMOS Vgs; the cascode line is gone.
     - inl_fast_res_wcs (signoff/crossing.toml)
     - Fixed: 0.067 LSB.
