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
     - ``trimmed`` prints ``cal_error_pct`` at every corner. The calibration bench of the model is not built.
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
     - ``trimmed`` prints ``delay_ns`` and ``effective_delay_ns``. The model's linearity bench is not built.
   * - R6
     - With EN tied to VDD no reset edge arrives, and on a slow ramp the search decides bits below 1.08 V.
     - serious
     - The logic is held in reset until EN and READY, releases it synchronously, restarts once on an
       implausible count and saturates its counters.
     - ``startup`` ties EN to VDD. The calibration bench (10 us and 10 ms ramps, EN pulse) needs the model and
       is pending.
   * - R7
     - An rhigh input resistor drifts by 11% over temperature and needs a trim range that six bits cannot give.
     - serious
     - R is rppd with an rhigh section whose coefficient cancels the rppd's.
     - ``resistance_tc`` at every corner. The model's drift bench is pending.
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
     - Not run yet. A 1 mV transistor run at the fast corner is listed in ``signoff/pending``.
   * - S2
     - If READY's trip sits above 1.08 V at the slow corner, the logic never leaves reset, CAL_DONE never
       rises, and the start-up bench still passes on the reset code.
     - serious
     - READY's trip is budgeted below 1.03 V, and the start-up bench fails unless CAL_SEL rises after the
       256 us wait, which needs READY and a released reset.
     - ``bias_startup`` (``ready_vdd_v``), ``startup`` (``cal_sel_us``), every corner. In the sign-off run on the schematic, CAL_SEL rises at
       265.5 to 267.5 us at every corner, but READY trips at 1.063 V on the 10 us ramp at the slow
       corner, above the budget, and stays in ``signoff/pending``.
   * - S3
     - A PULSE of about 1 us, set by a current into a capacitor, can shrink to 0.75 us, and a gauge that
       samples it on the 1 MHz clock misses about one pulse in four.
     - serious
     - PULSE is 1.5 to 4 us wide at every corner.
     - ``one_shot`` (width, missed pulses), ``trimmed`` (``pulse_width_us``), ``full_scale_typical``.
       In the sign-off run on the schematic the one-shot gives 1.67 to 3.42 us over the corners with no
       missed pulse.
