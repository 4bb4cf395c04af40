Design review
=============

The plan was reviewed before any circuit was designed, by reviewers who had only the specification and the
plan and worked concrete cases by hand. A second reading of the plan added cases S1 to S3. Each finding below
has a failing case, a severity, the fix taken into the design, and the bench or run that covers it. Where
that bench is not built yet, the finding is listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 30 21

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A comparator pair of OUT against VP sees 500 mV at VH, far beyond the 70 mV linear range of a
       weak-inversion pair, so a 1% tail mismatch moves the trip by about 90 mV or stops the reversal.
     - fatal
     - Each comparator pairs OUT with its tap and VP with VSS, with matched tails.
     - ``comparators`` at every corner (trip errors, decisions with OUT at each rail). In the sign-off run on the schematic, trip errors stay
       within 1.2 mV and no rail decision is wrong at any corner.
   * - R2
     - The calibration tap's 200 nA lowers VL by about 8 mV, so the calibration window is 2.1% wider than the
       shunt path's and the code leaves full scale high.
     - serious
     - R and the divider are both mostly rppd, so the ratio is fixed. The logic counts over 2552 cycles in
       place of 2500, and a last window keeps the nearer of the two final codes.
     - ``trimmed`` prints ``cal_error_pct`` at every corner. ``calibration`` runs the logic around the model
       and fails when the final code is more than one from the model's best code. In the sign-off run of CI the
       logic kept the model's best code (23 at tt, 3 at slow, 50 at fast) in all three cases.
   * - R3
     - At zero or reversed input OUT rests at a rail, the connected OTA is never swapped and its null decays,
       so a returning 2.5 mV load ramps the wrong way.
     - fatal
     - A watchdog swaps the OTAs' halves after about 2 ms without a centre crossing.
     - ``watchdog`` (period), ``recovery`` at the fast corner
   * - R4
     - Off trim bits between S and VP lower the feedback factor and load the integrating OTA, so a 2.5 uA OTA
       cannot hold 60 degrees at mid code.
     - serious
     - Six bits (2.9 pF switched), 3 uA for each OTA, off bits on VP so that no off switch leaks into S.
     - ``integrator_loop`` at codes 0, 32 and 63, every corner
   * - R5
     - The delay budget left out the settling of S after the VP step, and a bias on rhigh slows the
       comparator at the slow corner. About 65 ns of effective delay gives 0.31% INL.
     - serious
     - The bias resistor is rppd. The effective delay of all three terms is budgeted at 50 ns.
     - ``trimmed`` prints ``delay_ns`` and ``effective_delay_ns``. ``linearity`` runs the model at 16 inputs
       after trim at every corner. In the sign-off run of CI the INL was 0.025% at tt, 0.150% at slow and
       0.062% at fast (model).
   * - R6
     - With EN tied to VDD no reset edge arrives, and on a slow ramp the search decides bits below 1.08 V.
     - serious
     - The logic is held in reset until EN and READY, releases it synchronously, restarts once on an
       implausible count and saturates its counters.
     - ``startup`` ties EN to VDD. ``calibration`` runs the logic around the model on 10 us and 10 ms ramps
       with EN tied to VDD and with a 20 us EN pulse at 6 ms. In ``signoff sim`` calibration was done
       after 27.2, 28.1 and 26.5 ms at the typical, slow and fast corners (the 10 ms ramp is the worst
       case) with no failure, in the sign-off run of CI.
   * - R7
     - An rhigh input resistor drifts by 11% over temperature and needs a trim range that six bits cannot give.
     - serious
     - R is rppd with an rhigh section whose coefficient cancels the rppd's.
     - ``resistance_tc`` at every corner, and ``drift`` on the model (trimmed at -20 C and run at 85 C, and
       the reverse). In the sign-off run of CI the resistance alone moves by 0.015, 0.186 and 0.264% at
       the typical, slow and fast corners, and the model drifts by 0.418, 0.261 and 0.356%, mostly
       through the OTA's bandwidth (see R16). Both rows miss 0.2% and stay in ``signoff/pending``.
   * - R8
     - Handover hysteresis lets each OTA integrate unequal distances up and down, which leaves a first-order
       offset term at 2.5 mV.
     - minor
     - Hysteresis of 10 mV at most, carried in the low-input budget.
     - ``comparators`` (handover hysteresis), ``low_input`` at every corner
   * - S1
     - At the fast corner and 85 C, unmatched switch leakage onto a storage capacitor drifts the null during a
       long hold, which at 1 mV can stall the ramp while every row passes.
     - serious
     - Differential storage, and a null refreshed at each centre crossing or watchdog swap.
     - ``one_millivolt`` (``make one-millivolt``, outside CI), 1 mV over one whole period at the fast
       corner, 1.7 to 2.3 kHz. Its run (code 50, extracted core) gave 1.590 kHz, with half periods of
       about 630 us on average, because the calibration switch leaked into the input resistance (see the
       design failures). After the repair, a plain deck built as that target builds its run (same corner,
       code and netlist) gave half periods of 489.2 and 464.7 us, 2.097 kHz. ``make one-millivolt``
       itself has not been rerun.
   * - S2
     - If READY's trip sits above 1.08 V at the slow corner, the logic never leaves reset, CAL_DONE never
       rises, and the start-up bench still passes on the reset code.
     - serious
     - READY's trip is budgeted below 1.03 V, and the start-up bench fails unless CAL_SEL rises after the
       256 us wait, which needs READY and a released reset.
     - ``bias_startup`` (``ready_vdd_v``), ``startup`` (``cal_sel_us``), every corner. In the sign-off run on the schematic, CAL_SEL rises at
       265.5 to 267.5 us at every corner. After the supply sense was rebuilt, READY's static trip is
       0.944 to 0.979 V at the three corners and 0.948 to 1.002 V over 30 mismatch samples at the slow
       corner, and it rises at 0.997 V on the 10 us ramp at the slow corner (``signoff sim``,
       schematic). The start-up bench has not been rerun with it.
   * - S3
     - A PULSE of about 1 us, set by a current into a capacitor, can shrink to 0.75 us, and a gauge that
       samples it on the 1 MHz clock misses about one pulse in four.
     - serious
     - PULSE is 1.5 to 4 us wide at every corner.
     - ``one_shot`` (width, missed pulses), ``trimmed`` (``pulse_width_us``), ``full_scale_typical``.
       After the one-shot was rebuilt, ``signoff sim`` of ``one_shot`` on the schematic gives 1.88 to
       3.43 us over the corners and 1.90 to 3.39 us at the crossings, with no missed pulse.
   * - R9
     - At the typical corner the first circuit's delay per reversal, T(50 mV) - T(25 mV)/2, was 114 ns
       and bent the transfer curve by about 0.53% of full scale against the 0.3% limit.
     - serious
     - The window comparator compares OUT against VK, a tap of the input resistance at k·R from S, so
       each half period shortens by 2·k·R·C. The S-side section is rppd units with spare tap points.
     - ``trimmed`` (``effective_delay_ns``, row ``effective_delay`` at 40 ns, every corner).
       ``delay_terms`` (``make delay-terms``, outside CI) breaks the delay into its terms. Its run at
       the typical corner (code 24, k = 0.089, extracted core) read 59 ns for the comparator, 6 ns for
       the switch drive (which holds a 6 ns gap between the phases), 35 ns for the settling of S and
       45 ns at the swap, where the trimmed bench's two rates at the same corner and k gave a td of
       94 ns. The terms as read add up to more than td, and the difference is not resolved. With that
       k the residual was -15, +27 and -66 ns at the typical, slow and fast corners, so k was set to
       0.073 from the mean of the slow and fast delays.
   * - R10
     - Whole-circuit runs at the slow and fast corners stopped with 'timestep too small', naming vref or
       the bias's cascode gate.
     - serious
     - The benches decouple the reference with 10 pF. The named node is the first unknown of the matrix.
       The stops came at regenerative edges taken on long steps (the window comparator's decision, the
       swap dwell, the watchdog's threshold chain), so those stages now snap and the whole-circuit decks
       limit the step to 20 ns. The default charge tolerance stopped the typical full-scale run at
       50.7 us, so 3e-16 stays.
     - Every whole-circuit bench at every corner in the sign-off run, and ``watchdog`` at the fast corner.
   * - R11
     - A model that compares OUT - VP misses the 2·k·R·C of the compensation.
     - serious
     - The model splits R at VK on both paths.
     - The model splits R into Rc, the rest and k·R at VK, and compares OUT - VK on the shunt and the
       calibration paths. ``trimmed`` prints ``model_error_pct``, held by the specification's 1% row.
   * - R12
     - One comparator delay in the model misstates the INL when part of it grows as 1/slope.
     - serious
     - The model's delay is t0 + V1/slope, and its td is held to the transistors' within 10 ns.
     - ``model.py`` measures the block delay at 40, 20 and 2 mV/us and fits t0 + V1/slope (68.6 ns and
       0.324 mV at tt). ``trimmed`` prints ``model_delay_error_ns``, held within 10 ns by the row
       ``model_delay_agreement``.
   * - R13
     - At the reversal OUT - VK steps back by up to 2·k·Vs towards the threshold just crossed, so the
       window comparator can chatter.
     - serious
     - The tap select is driven by the comparator's own output, ahead of the phase generator.
     - ``comparators_chatter``: VK behind 21 kOhm steps 9 mV back 30 ns after each decision. No extra
       edge at any corner (row ``window_chatter``).
   * - R14
     - k set from the typical corner leaves the slow corner at the edge of the residual budget.
     - minor
     - k comes from td measured with the tap in place at the slow and fast corners, and the S-side
       section is ten rppd units of 2.45 kOhm whose ends are spare tap points (12 ns of k·R·C each).
     - ``trimmed`` (``effective_delay_ns``) at every corner.
   * - R15
     - Gain mismatch between the window comparator's two input pairs widens the window in proportion to
       Vs and acts as a random td.
     - minor
     - The pairs are degenerated and their tails matched.
     - ``comparators_match`` (rows ``window_width_error`` at every corner and ``window_width_match``
       over 30 samples). Over mismatch the width error is -3.5 mV at 3 sigma against 0.8 mV, and the
       row is listed in ``signoff/pending``. The same mismatch run found the first window comparator
       and the handover comparator latching (see the design failures).
   * - R16
     - The virtual ground's bandwidth error follows the OTA's unity-gain frequency, which moves with
       temperature, so full scale drifts after the trim.
     - minor
     - The model carries the OTA's unity-gain frequency at each temperature.
     - ``drift`` on the model, with the OTA's unity-gain frequency measured at each temperature (6.10 and
       5.39 MHz at -20 and 85 C at tt). The term 1/(2·pi·fu·R·C) is about 2.3% of full scale, and its
       change with temperature gives most of the 0.42% drift at tt. The finding stands: the row
       ``full_scale_drift`` is in ``signoff/pending``, and no fix is built.
   * - R17
     - The handover comparator's first stage, with cross-coupled loads at 0.8 and small devices, gave no
       trip in 14 of 30 mismatch samples and spread the others over -35 to +44 mV.
     - serious
     - A first stage of 2/8 um input devices on 125 nA tails, loaded by long NMOS sinks with no positive
       feedback, a second pair with loads cross-coupled at 0.6, and a latch on a defined 75 nA tail whose
       trip, referred back through the gain, is the hysteresis.
     - ``comparators_handover`` over 30 samples at tt (sim): trips -5.37 to +5.35 mV, hysteresis 6.78
       to 8.18 mV, every sample trips; ``comparators`` (sim) 3.2 to 4.9 mV of hysteresis at the three
       corners.
   * - R18
     - The window comparator's width error over mismatch is 3.47 mV at 3 sigma against 0.8 mV.
     - serious
     - A keeper-free candidate with a matched first stage meets the decision and the nominal width at
       every corner, but spreads 3.21 mV at 3 sigma at tt and its latch is not bistable in some
       samples, so it is not in the converter (design failures, Keeper-free window comparator
       candidate).
     - ``comparators_match`` (``window_width_match``); the row stays in ``signoff/pending``.
   * - R19
     - The one-shot's edge pulse of about 1 ns at the fast corner was shorter than a solver step, and
       its width left 1.5 to 4 us at two crossings.
     - serious
     - Each SLOPE edge is delayed by 12.5 nA from the bias charging a gate, and the width ends where
       sixteen reference units turn off at the reference's current, so current and threshold both come
       from the bias.
     - ``one_shot`` (sim, schematic): edge pulse 64.1, 102.6 and 41.7 ns and width 2.86, 3.43 and
       1.88 us at tt, slow and fast, row ``one_shot_edge``; crossings 34.2 to 103.1 ns and 1.90 to
       3.39 us (``doc/crossings.rst``).
   * - R20
     - READY rose at 1.063 V on the 10 us ramp at the slow corner and at up to 1.080 V at the cold
       crossings.
     - serious
     - A static threshold: VDD less a drop from a copy of the bias resistor's current, against an NMOS
       threshold on that copy, with about 25 mV of hysteresis.
     - ``bias_startup`` (sim): static trip 0.944 to 0.986 V on 1 ms and 10 ms ramps at every corner and
       crossing (row ``ready_static_trip``), 0.948 to 1.002 V over 30 samples at slow
       (``ready_static_trip_match``), 10 us ramp 0.684 to 0.997 V (``ready_threshold`` met).
   * - R21
     - The calibration tap runs 2.2% slower than the shunt path at the fast corner.
     - serious
     - Not built yet.
     - ``calibration_tap_fast`` in ``signoff/pending``.
   * - R22
     - Whole-circuit runs stop at the comparators' regenerative edges (the window comparator's keeper).
     - serious
     - The handover comparator, the swap dwell and the watchdog's threshold now regenerate without a
       keeper (a latch on a defined current, and Schmitt stages after the gain). The window
       comparator's keeper is still in the converter.
     - Every whole-circuit run of the sign-off; the runs that still stop are listed in
       ``signoff/pending`` with the node that ngspice named.
   * - R23
     - CI took 115 minutes and 742 CPU minutes on eight cores.
     - serious
     - ``.ci/run`` prints its CPU and wall minutes. The logic's release moved to a deck of the bias and
       the logic (16 s of CPU in place of part of a 45-minute start-up run), the start-up run ends at
       100 us, and each whole-circuit run prints ngspice's time points and CPU time. Every counting
       window is two periods after its settling pulses, and each run ends 6% of its window after the
       last counted pulse is due. The recovery deck stops after 80,000 time points, since one of its
       samples that hunt at the centre ran for over 5,970 CPU seconds. No relaxed tolerance or step limit ran
       reliably (design failures), so the tolerances are unchanged.
     - The CPU minutes printed at the end of ``.ci/run``. The run with the rebuilt handover comparator,
       one-shot and READY spent over 380 CPU minutes in ngspice analyses before its planted faults, so
       the budget is not met (``ci_cpu_budget`` in ``signoff/pending``).
   * - R24
     - The first period after a rail phase at 85 C runs a third slow.
     - serious
     - Likely cause found in recovery runs of two samples: the output-side storage switch leaks about
       0.3 nA at the bottom rail and the stored null droops by 43 mV in 150 us. A guarded split
       switch held it within 0.2 mV in a copy of the extracted core, but it is not drawn into the core.
       At zero input the handover also hunts at the centre. Both are in the design failures.
     - ``recovery`` (``recovery_resume``, ``recovery_rate``) in ``signoff/pending``.
   * - R25
     - The residual delay spreads from +39.4 to -27.3 ns over the corners.
     - minor
     - Waits for the window comparator whose delay follows the bias; k is not set again yet.
     - ``trimmed`` (``effective_delay_ns``, ``model_delay_error_ns``).
   * - R26
     - The calibration rule guarded the wrong nodes.
     - serious
     - Not built yet.
     - ``calibration_tap_fast`` in ``signoff/pending``.
   * - R27
     - On the 10 us ramp READY measures the bias's lag, not a threshold.
     - serious
     - The static trip is held on 1 ms and 10 ms ramps, and the 10 us ramp must give READY within 30 us.
     - ``bias_startup`` (sim): READY 6.99, 9.24 and 5.18 us after the ramp's start at tt, slow and fast
       (row ``ready_rise``).
   * - R28
     - One gain stage into a Schmitt stage cannot decide in 50 ns.
     - serious
     - Waits for the window comparator's redesign.
     - ``comparators`` (``comparator_decision``), in ``signoff/pending``.
   * - R29
     - Relaxed tolerances can move the difference figures.
     - serious
     - No tolerance was relaxed, so no comparison is needed yet. Over twenty relaxed runs of the typical
       full-scale and 2.5 mV decks are recorded in the design failures. Three ended (reltol 3e-4 with
       20 ns steps, and step limits of 50 ns and 200 ns at reltol 1e-4), within 0.005% of the rate, and
       the settings next to them stopped (35 and 50 ns limits at reltol 3e-4, a 100 ns limit on the
       2.5 mV deck, no limit at reltol 1e-4).
     - A recorded comparison, once a tolerance changes.
   * - R30
     - The port table gave the pulse width as 1 us.
     - minor
     - The port table says 1.5 to 4 us.
     - ``one_shot`` and ``trimmed``.
   * - R31
     - The counting windows started inside the start-up transient.
     - serious
     - trimmed counts full scale and the tap from the fourth pulse over four intervals and 25 mV from
       the third over four, low_input from the second over four, supply_range from the fourth over
       four, and each prints the rate over each half of its window, whole periods each.
     - Rows ``trimmed_settled``, ``low_input_settled`` and ``supply_range_settled`` (0.05%). At tt the
       trimmed halves agree within 0.0004% and at fast within 0.0002%, and the 2.5 mV periods within
       0.007% at every corner (CI run). make transfer, which fits td over seven inputs, has not run.
