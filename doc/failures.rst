Design failures
===============

Each entry is a failure met while designing, with its cause and the fix taken.

Input resistance drift
   The first input path (17 kOhm of rhigh, switches of W/L = 2/0.5 um) moved by +0.25% at 85 C against
   27 C at the typical corner (``resistance_tc``). The switches' on-resistance (about 1.4 kOhm) rises with
   temperature, and both resistor materials have a positive second-order coefficient. The switches were
   widened to 4/0.3 um and the rhigh section raised to 17.7 kOhm, which left 0.015% between -20 and 85 C
   at typical but 0.21% and 0.20% at the slow and fast corners, because the kit moves rhigh's sheet
   resistance by 25% and rppd's by 10%, so the share of rhigh and the cancellation move with process.
   Once the compensation tap split off an S-side section of short rppd units, the drift read 0.08%,
   0.27% and 0.13% (typical, slow, fast). A sweep of the rhigh length in the ``resistance_tc`` deck
   (5.4, 5.2, 5.18, 5.16, 5.0 and 4.8 um, with the rppd section keeping 250 kOhm) found equal drift at
   both process corners with 5.18 um: 0.009%, 0.191% and 0.191%. The process spread of the two sheet
   resistances leaves about 0.4% between the slow and fast drifts, so no fixed ratio can bring both
   much below the 0.2% budget.

Slow phase-generator bench
   A 12 us transient of the phase generator took 74 s with a 0.2 ns step limit. Letting the solver choose
   its own steps (gear integration, reltol 1e-4) took it to 8 s with the same edge times.

Handover chatter
   In the first whole-circuit run (typical corner, 50 mV, code 26) the handover comparator toggled three
   to five times at each upward centre crossing, and the run stopped with 'timestep too small' during one
   such burst. The OTA that takes over was parked at the 300 mV tap, while OUT sits at VP + 300 mV at that
   moment, so connecting it pulled OUT down by about 30 mV for some 0.3 us, back across the handover
   threshold. A latch in the phase generator that held the new owner for about 1 us stopped the swaps
   from chattering, but not the comparator, and the runs still stopped at the handovers. The phase
   generator now delays every change of owner by about 1 us (0.8 to 1.1 us over the corners), by which
   time OUT has moved past the threshold by more than the glitch, so the comparator decides once.

Timestep too small at the handover
   With the blocks connected, ngspice stopped with 'timestep too small' within the first 10 to 60 us at
   the moment the handover comparator switched, whichever comparator design, watchdog or one-shot was
   in place. Smaller maximum steps only moved the failure later. Tolerances, gmin, the Sparse solver,
   trapezoidal integration and ideal resistors or capacitors in place of the kit's did not help. A charge
   tolerance of 3e-16 C (``chgtol``) carried the typical corner through every run, at about 3 s of CPU
   for each microsecond of simulated time. The slow corner still stops at about 28 us in the trimmed
   bench's trial run, and is listed as pending.

First-order code off by four steps
   At the typical corner the first-order code from R, C, the window and the blocks' reversal delay
   (51.5 ns) was 25, and the whole circuit gave 96.6 kHz there. The whole circuit adds about 220 ns at
   each reversal that the blocks do not show (charge from the handover and the output switches onto the
   integrating capacitor, and the settling of S). The code search now runs the first-order code once at
   50 mV and takes the delay that run implies, which gave code 21 and 100.18 kHz.

Watchdog with a counter
   A later watchdog that added a counter to the two ramps taking turns stopped the typical whole-circuit
   run (full_scale_typical, and the trimmed bench's 50 mV run) with 'timestep too small' at 50 us, where
   the watchdog without a counter had let both finish. The design without a counter (two ramps, a latch
   and a filtered bias line) was kept.

OTA gain of 54 dB
   A simple-mirror first stage gave only 54 dB, because the kit's lv NMOS has a gm/gds of about 30 to 45
   at these currents. The first stage became a folded cascode with a cascoded PMOS load and long NMOS
   sinks, which gives 80 dB or more at 0.3 and 0.6 V at every corner (``integrator_loop``).

OTA compensation
   Plain Miller compensation could not reach a megahertz crossover with 60 degrees into about 1.6 pF on
   1 uA in the second stage, so the capacitor was moved to the folding node (cascode compensation). A
   50 kOhm rhigh lead resistor left a shelf near 0 dB at the slow corner and was replaced by 18 kOhm of
   rppd. Longer NMOS cascodes (4 um) slowed the folding node and cut the fast corner's margin to 35
   degrees, and were returned to 2 um. The compensation pole pair peaked until each cascode carried
   0.65 uA with a 0.28 pF capacitor.

OTA gain at 85 C
   The gain fell below 80 dB at the fast corner because the input pair's drains ran out of headroom when
   hot. The main pair's bulk went to VDD, the cascode bias was raised and the output device narrowed.

Floating storage nodes in AC benches
   The integrating OTA's storage nodes float in hold, so the operating point of ``integrator_loop`` did
   not converge. That bench puts a 10 GOhm shunt on every node (``rshunt``), which changes no figure.

d_cosim library name
   ngspice's ``vlnggen`` names its library after the first ``.v`` argument and found none among ``.sv``
   files, so it wrote a library called ``.so``. It also exits 0 when Verilator fails. The Makefile links
   the wrapper in under a ``.v`` name, deletes the old library first and checks the new one exists.

Reversal-delay bench started in the wrong state
   The first ``block_delay`` run of the trimmed bench started OUT at 0.3 V, inside the window, where the
   window comparator could already sit in the falling state, so the switch gate never rose after the tap
   crossing and the measure failed. OUT now starts below VL, so SLOPE is high before the ramp crosses VH.

Measures that named a vector
   ``meas ... from=t1`` with a vector name failed as bad syntax in ngspice's control language, and the
   supply current was not printed. The measures now use ``from=$&t1``.

Block-delay deck with a fixed supply
   After the input resistance gained its compensation tap, the trimmed bench's block-delay deck failed
   its operating point at the slow corner. Gmin and source stepping failed, the transient operating
   point gave NaN from the bias block onwards, and the result depended on unrelated parts of the matrix
   (S-side units of 7 um passed, 5.2 and 10.4 um failed). The bias's start-up loop has no well-defined
   operating point with the full supply applied at once. The deck now ramps the supply over 10 us, as
   the whole-circuit decks do, and gives 55.8 ns at the slow corner.

Default charge tolerance
   With the reference decoupled by 10 pF, the typical ``full_scale_typical`` run with the solver's
   default charge tolerance stopped with 'timestep too small' at 50.7 us, naming node vref, while the
   swap dwell's second stage (``xpg.xdw1.x2``) crossed its threshold. The same deck with a charge
   tolerance of 3e-16 C runs to the end in 7.5 minutes, so that value is kept.

Watchdog period set by gate leakage
   The threshold stages of the watchdog's timers had 24 um2 of thin-oxide gate on each ramp. At the fast
   corner their tunnelling current (6.8 nA into the ramp at 0 V, 0.4 nA out of it near the trip) and the
   reset stack's 0.3 nA of leakage outweighed the 0.5 nA timer current, so the ramp crawled up to
   0.559 V against a trip near 0.58 V and the period spread from 0.6 ms (fast) to 2.03 ms (slow). The
   timer current was raised to about 1.4 nA (five series units), the capacitors grew to 80 um square,
   the threshold stages shrank to 0.15/13 um and the reset stacks to 0.15/0.13 um. The ``watchdog``
   bench now gives 1.42 ms (fast), 2.32 ms (typical) and 3.38 ms (slow).

Timestep too small named the bias's cascode gate
   The fast-corner ``watchdog`` run stopped at 1.452 ms with 'timestep too small' at xbias.vcn. That
   node moved by less than 3 nV across the failing step and by under 1 nV through the whole swap in a
   run with 20 ns steps, so nothing kicks it in this bench. It is named because it is the first
   unknown of the matrix, and with the watchdog instance placed ahead of the bias the same run stopped
   at the same instant naming ib_wd. The failing step was the start of the latch flip, after the
   threshold chain had crawled through its high-gain region on 500 ns steps. The resized watchdog still
   stopped at 3.18 ms at the typical corner at the same point of the chain, so each threshold stage now
   has positive feedback from its second inverter, switched off while its timer is held empty. The
   watchdog bench then runs to the end at every corner with the project's tolerances.

READY lags the 10 us supply ramp
   READY trips about 0.09 V higher on the 10 us ramp than on the 1 ms ramp at every corner (slow 1.063
   against 0.965 V, typical 1.006 against 0.912 V). Twice the sense current gave 1.040 V at the slow
   corner, and a lighter buffer input on top of that gave 1.033 V but moved the 1 ms trip to 0.859 V
   (typical) and 0.811 V (fast), below the 0.9 V floor. A shorter sink gave 0.922 V at the slow corner
   with a 1 ms trip of 0.811 V. The lag did not shrink with the sense current or the sink's area, so
   the sense node's own capacitance is not its cause. The bias is unchanged and the row stays pending.

Window comparator slow at VH with VK at 50 mV
   At the slow corner the decision at VH took 75 ns with the reference input at 50 mV against 49 ns at
   zero. With OUT near 0.55 V the 2 um tail of the OUT pair had about 0.14 V across it and gave 2% less
   current than the tail of the reference pair, whose drain sat 0.12 V lower. The gain of the OUT pair
   fell below that of the reference pair, so the trip moved by about 1 mV, which is 25 ns at 40 mV/us.
   Wider input pairs gained 40 mV of headroom but loaded N1 and N2 and were slower at every corner
   (slow 87 ns). The tails were lengthened to 16 um, which holds their current within 1% from 0.14 to
   0.6 V, raised to 400 nA, and the followers were made narrow and long so that the reference pair sits
   near the OUT pair's common mode at VH. The second stage was cut to 0.7 of its diode to pay for the
   tail current. The slow decision is 48.1 ns.

Window width over mismatch
   With mismatch (30 samples at the typical corner, ``comparators_match``) the window's width at 50 mV
   moved by -4.6 to +10.3 mV against its width at zero input, and 11 samples made no trip within 40 mV
   of a tap. The first-stage loads are 0.3/0.3 um NMOS with a cross-coupled pair at 0.9 of the diode,
   whose threshold mismatch is about 13 mV (one sigma) each. That offset, and the latching that it
   causes in some samples, moves the OUT pair along its tanh curve. At the VH trip the pair already
   carries 45 mV, where its transconductance is about 0.6 of the value at balance, so any offset current
   referred through it differs between zero input and 50 mV and acts as a gain mismatch of several
   percent. The tails are sized for the match, but the loads and the gain stages are not. Open: the
   first stage needs loads of several um2 and a cross-coupling ratio that holds over mismatch, or a
   linearised input stage, and both cost speed that the current budget does not yet cover.

Timestep too small at comparator edges
   With the compensation tap in place, whole-circuit runs still stopped with 'timestep too small' at
   random points: the typical and slow trial runs of the trimmed bench after 148.7 and 142.4 us, the slow
   calibration run at 19.0 us, the fast recovery run at 31.9 us. The node that ngspice names (vref, sn)
   is the first unknown of the matrix, not the cause. Saving every node up to the stop showed the window
   comparator in the middle of a decision (its first-stage nodes moving by 0.3 V over the last steps),
   or the swap dwell's squaring stage crossing its threshold, each taken on the 100 ns maximum step.
   Tolerances did not help: with the default charge tolerance, gmin 1e-11, abstol 1e-10, rshunt 1e12,
   vntol 1e-5, maxord 1 and reltol 1e-3 each stopped at or before the same point, and trtol 1 ran to the
   end no faster than a charge tolerance of 3e-16. The same stop moved or vanished when only the stop
   time changed, so it is a chance event at a regenerative edge rather than a fault of one node. A
   maximum step of 20 ns carried the slow calibration run through (98.06 kHz on the tap at code 4) and
   took the typical full-scale deck to its end even with the default charge tolerance. The whole-circuit
   decks now limit the step to 20 ns (200 ns in the 7.2 ms recovery run), keep the charge tolerance of
   3e-16, and the swap dwell's squaring stage has a weak keeper so that it snaps.

Window comparator latching over mismatch
   The first stage now has degenerated input pairs. Each pair has two 200 nA half tails with about
   1 MOhm of rhigh between the sources. The loads are 750 kOhm rhigh resistors, followed by a PMOS
   second stage into diodes that are cross-coupled at 0.8. In 30 mismatch samples at the typical corner
   (``comparators_match``) every sample trips at both taps. The trips lie within -31 to +34 mV of the
   taps (sigma 15 mV), the width error at 50 mV spans -2.7 to +0.6 mV (sigma 0.94 mV, 3 sigma -3.5 mV
   against 0.8 mV), and the nominal width error is 0.08, -0.06 and -0.64 mV at the typical, slow and
   fast corners. The offsets come from the second stage. With only about 1.1 of resistive gain ahead
   of it, its load mismatch is not divided down. The decision now takes 65.6, 76.6 and 56.3 ns
   (``comparators``) against 50 ns, because the resistive first stage adds about 8 ns and little gain.
   Several attempts were made. A 20 fF capacitor across each degeneration resistor gave 44 to 48 ns,
   but a 400 mV step of OUT then coupled the tap device's source down and tripped the comparator at the
   wrong tap, so it was removed. Wider input devices (4 um) loaded N1 and N2 (62 to 66 ns). A lower
   cross-coupling ratio in the second stage (0.3 to 0.7) moved the gain to Q and was slower (62 to
   90 ns), and twice the fourth-stage current gave 55 ns at 3.7 uA. Open: a first stage with more gain
   whose loads do not add mismatch current, for example NMOS sinks of several um2 under common-mode
   feedback.

Handover comparator over mismatch
   The handover comparator has the same first stage that latched in the window comparator (0.3/0.5 um
   NMOS loads, cross-coupled at 0.8, 75 nA tails). In 30 mismatch samples at the typical corner
   (``comparators_handover``) 14 samples made no trip within 50 mV of the tap. Among the others the
   centre lay within -35 to +44 mV and the hysteresis reached 58 mV, against limits of 10 mV. The input
   devices and followers (1/0.5 um, 3.1 mV sigma each) also give more than 6 mV of offset sigma on
   their own.

   The comparator was rebuilt with 2/8 um input devices and a first stage with no positive feedback.
   Each side's load is a long NMOS sink that carries 90% of the side's current, from a reference that
   runs through a replica of an input device, and a small diode that carries the rest and sets the
   common mode. Three other forms were tried first. A mirror-loaded first stage into a PMOS second
   stage could not lift its output past the source of that stage's own pair (0.53 V against the Schmitt
   trigger's threshold). Adding a third stage made it work, but its high-impedance nodes saturated and
   recovered slowly, so the hysteresis read 16 mV at the mismatch bench's 10 mV/us. Diode-and-sink
   loads with a gain stage and a latch read 7 mV, but over 30 samples the centre had a sigma of 4.1 mV
   (-6.5 to +11.0 mV). Runs with mismatch on one group of devices at a time put most of it in the 0.5/1
   um second-stage loads, the 0.15/8 um diodes and the sinks, whose reference was also about 15% high
   because a single 1 um wide device is stronger per um than the 4 um bias diode. Unit fingers (``ng``)
   for every mirror, larger second-stage devices, 125 nA tails and a 75 nA latch brought it to the
   figures below.

   With ``signoff sim comparators_handover --corner tt --samples 30`` every sample trips within -5.37
   to +5.35 mV of the tap with 6.78 to 8.18 mV of hysteresis at 10 mV/us (schematic). About 5.6 mV of
   that hysteresis is the delay of the gain chain at that slope, and about 1.6 mV is the latch's own
   trip. The ``comparators`` bench at 4 mV/us gives a centre of -0.09, -0.24 and -0.17 mV with 3.8, 4.9
   and 3.2 mV of hysteresis at the typical, slow and fast corners. The comparator draws 0.668 uA at the
   typical corner against 0.604 uA before.

Comparators bench stopped at a source corner
   With the new handover comparator the ``comparators`` deck stopped at 27 us with 'timestep too small'
   (5e-21 s) at every corner, naming vhand#branch, vvl#branch or vvh#branch from one variant to the
   next. Neither comparator was switching there. OUT's source has a corner at 27 us, and ngspice
   reached it on maximum steps and accepted a point 0.8e-18 s short of it. No tolerance, iteration
   limit (itl4 up to 1000) or integration method helped, a different output or maximum step did, and
   even a handover comparator reduced to its bias diode stopped the run while the old one did not, so
   the step history decides it and the circuit does not. Moving that one corner to 27.0005 us let the
   three variants tried run at every corner. The cold crossing (ss, 1.32 V, -20 C) then stopped the
   same way at 80.005 us, the end of the same 2.25 us move to a rest level after the VH pass with VP at
   50 mV, so each of the four such moves now ends 0.5 ns late, and the deck runs at the three corners
   and that crossing. Other stops at a source corner may have the same cause, and they have not been
   checked.

Comparator Q crawling through the first inverter
   Q of each comparator is a high-impedance node that falls slowly through the first inverter's
   threshold, which stopped whole-circuit runs with 'timestep too small'. The window comparator now
   has a 20 nA keeper from S1 back onto Q (about 1 ns of delay, no extra edge in
   ``comparators_chatter``). The handover's fourth stage carries only about 12 nA. A 5 nA keeper there
   raised its hysteresis to 12.2 mV at the slow corner, so its first inverter became a Schmitt trigger
   instead (hysteresis 5.6, 7.9 and 5.0 mV at the typical, slow and fast corners). The rebuilt
   handover comparator has neither, because its latch switches the output stage's current in full.

Keeper in the swap dwell
   The swap dwell's squaring stage was held by a weak inverter from its own output, a keeper on the
   node that crawls while the dwell's second slow stage passes its threshold. It is now a CMOS Schmitt
   trigger whose feedback devices act on the middle nodes of its stacks, with 2 um long devices to
   limit the current through the stack. With minimum-length devices the trigger drew 45 nA more than
   the old stage in a 25 us run with two HAND edges at the typical corner, and with 2 um devices 40 nA
   less. In that run (a plain deck as the model's swap deck builds it) the owner changes 1067, 1335 and
   938 ns after the HAND edge at the typical, slow and fast corners, against 1008, 1340 and 879 ns
   before, and X3 switches within 13 ns.

Keeper on the watchdog's threshold node
   Each watchdog timer's threshold stage (0.15/13 um, on the ramp) fed SCHA, and a minimum NMOS gated
   by the next inverter's output pulled SCHA down once it started to fall, a keeper on a
   high-impedance node that had to be switched off while the timer was emptied. The next stage is now
   a CMOS Schmitt trigger of 0.15/4 um devices after the threshold stage's gain, and the pull-down and
   its enable are gone. ``signoff sim watchdog`` gives 2.33, 3.38 and 1.43 ms at the typical, slow and
   fast corners (2.32, 3.38 and 1.42 ms before), no early toggles, the same toggle counts, and 0.260,
   0.191 and 0.470 uA (0.258, 0.191 and 0.452 uA before).

Reversal delay measured from the wrong crossing
   The trimmed bench printed a reversal delay of about 20 us at every corner. At each top reversal
   OUT - VK crosses its tap twice: once on the ramp, and once more just after the switches move, because
   the reversal steps VK and VP. The measure counted the fourth crossing, which was the second one of a
   reversal, and then waited for the next gate edge. It now takes the third gate edge and the last
   crossing before it, and the delay terms bench does the same.

Trial runs counted a start-up pulse
   Shortened to one period after the second pulse, the code search's trial runs measured 91.2 kHz at
   code 27 at the typical corner, where the run from the third pulse gave 96.8 kHz, and picked code 16.
   The second pulse comes from the end of the supply ramp, not from a reversal. The trials now count
   from the third pulse over two whole periods.

Timestep too small inside the window comparator's keeper
   With the 20 ns step limit and the comparators that snap at Q, the sign-off run still stopped with
   'timestep too small' in the supply-range deck at the slow corner (54.2 us of the 1.08 V run) and at
   the typical corner (130.3 us), and in the slow corner's second trial run (code 3, 15.5 us). Saving
   every node up to the slow supply-range stop showed the window comparator's Q rising through the
   first inverter while S1 fell and the keeper turned over, on steps of 0.5 to 0.9 ns, so the step limit
   was not what failed. The loop of Q, the first inverter and the keeper is not resolved, and those runs
   give no figure.

   The slow second trial, rebuilt as a plain deck with every node saved, stops at the same 15.5 us
   while OUT still rests at 1 mV, below VL, and the comparator turns over for the first time (Q at
   0.53 V, S1 rising through 0.41 V). After 20 ns steps the run gave up at one time point with a step
   of 2.5e-20 s, which points to an iteration that fails at that state rather than a step too long. The same deck ran past 16 us
   with the trapezoidal method, without the two keeper devices, or with the solver option rshunt at
   1e12, 1e14 or 1e15 (1 fS from every node to ground, which moves a 1 pF storage capacitor by about
   1 uV over 2 ms). A higher Newton limit (itl4 = 100) or gmin at 1e-15 did not help. With rshunt at
   1e15 in the whole-circuit decks, ``signoff sim`` gave supply_range at the typical corner 0.256%
   (met, where the run had stopped at 130.3 us), and the slow supply_range runs went through 135 us
   without a stop, although the 1.08 V run gave fewer than twelve pulses in that window (84.0 kHz at
   1.32 V). The slow second trial then stopped again at 34.5 us, and of the three fast recovery samples
   two ran to the end (resume after 424.1 and 146.2 us, where the first found no watchdog swap to
   measure) and the third stopped at 6.80 ms after resuming at 538.5 us. The option moves the stops
   but does not remove them. It is not yet in the benches of the sign-off, which has not been run with it.

   Three changes of the window comparator were then tried on the slow supply-range deck, rebuilt from
   ``signoff sim supply_range --corner slow`` with the extracted core: 5 fF of wire load on the keeper's
   source nodes QP and QN, 5 fF on S1, and keeper switches 0.5 um long in place of 0.13 um. Each ran
   past the old stop at 54.2 us. The first stopped at 104.6 us of the 1.08 V run and the third at
   34.7 us of the 1.32 V run. The second ran both supply runs to the end at the slow corner (83.78 and
   83.98 kHz, 0.237%), but at the typical corner its 1.32 V run stopped at 133.1 us. Every change so
   far moves the stop to another edge, so none is in the circuit.

Supply-range window too short at the slow corner
   The supply-range deck counts from the fourth to the twelfth pulse at a fixed code, which runs near
   84 kHz at the slow corner, so the twelfth pulse came at 137.7 us, after the deck's 135 us end. The
   deck now runs for 170 us.

Low inputs at the fast corner
   At the fast corner (code 50, extracted core) the 1 mV run (``make one-millivolt``) gave 1.590 kHz
   against 2 kHz, with half periods of about 630 us against 500 us, and the 2.5 mV run of
   ``low_input`` gave its second pulse only at 577 us and fewer than six pulses in 1.41 ms, where the
   first circuit gave 4.91 kHz. Errors of this size are far beyond the few microvolts of offset that the
   autozero bench shows, so something other than the stored null slows the low ramps. The cause is not
   found yet. The comparators, the compensation tap and the drawn core all
   changed since the first circuit, and the runs that would separate them were not made.

   The cause is the calibration switch that brings the 50 mV tap onto node M of R. In shunt mode it
   had about 48 mV across it and leaked 11.9 nA at ff and 85 C (0.24 nA at tt and 27 C), and about 18%
   of that (45.8 kOhm of Rc against the 204 kOhm after M) reached S as a constant current, which adds
   to one ramp and subtracts from the other. Whole-circuit runs at the fast corner (code 50, extracted
   core, plain decks built as the command benches build theirs) measured the half periods apart. At
   2.5 mV they alternated between 166 and 251 us (4.79 kHz), a ratio that implies 2.04 nA into S. With
   the switch's drain tied to M they were 198 and 200 us (5.03 kHz).

   The switch is now a series pair of 5 um by 0.13 um devices whose middle node is held on A in shunt
   mode, so the M-side device sees only 0.18 of the input voltage, which gives a small gain term and no
   constant current. At ff and 85 C the leak per square of an off device fell about 19 times from
   0.3 um to 0.13 um of length, and 0.5 um leaked more than 0.3 um. The pair matches the shunt switch's
   on-resistance (277 against 273 Ohm at tt). The same fast runs then gave half periods of 198 and
   200 us at 2.5 mV (5.04 kHz) and of 489 and 465 us at 1 mV (2.10 kHz), and ``signoff sim low_input``
   at the typical corner still gave 5.02 kHz. The 1.05 to 1 asymmetry left at 1 mV is not explained.

   In calibration phase 1 the two shunt switches on A leak about 11.6 nA each out of A at ff and 85 C,
   with A near 41 mV and both shunt terminals at 0 V. About 18% would reach S, roughly 1% of the
   calibration current in that phase. No whole-circuit run has measured its effect on the trim.

PULSE misses falling SLOPE edges at the fast corner
   In the whole-circuit runs at 2.5 mV at the fast corner the one-shot gave no pulse for some falling
   edges of SLOPE (two of seven in one run, at 131.5 and 1322.9 us), although SLOPE switched in under
   1 ns. With too few pulses the low_input bench's measure finds no twelfth edge and gives no figure.
   The one-shot alone at the fast corner fires on both edges, with an edge pulse of 1.4 to 1.8 ns
   against a timing capacitor of about 170 fF to discharge, so its margin looks thin.

   The same fast 2.5 mV deck, run to 140 us with the one-shot's nodes saved, shows the cause at the
   falling edge at 131.5 us. The simulator took one step of 1.5 ns across the edge, and in that step
   SLOPE fell and all four delay stages switched, so no time point had SLOPE low with the delayed copy
   still high, and EDGE reached only 71 mV. At the fast corner the four stages switch within about
   1.5 ns, so the edge pulse lasts about 1 ns, shorter than the steps that the solver takes there. The
   pulse also leaves little margin for discharging the timing capacitor on silicon. The fix is a longer
   delay chain, so that the edge pulse lasts several nanoseconds at the fast corner. It is not built yet.

Planted fault on the drawn OTA
   The planted fault that moved the OTA's compensation resistor to the output device's gate patched
   cells/ota.spice. Once integrator_core was drawn, the benches simulate its extraction, so the patched
   schematic no longer reached the integrator loop (74.1 degrees with and without it at the typical
   corner), and the patch no longer applied once the wire loads left that file. The circuit fault now
   draws the one-shot's timing capacitor at a quarter of its area (0.87 us at the typical corner),
   caught by the one-shot width row.

Model full scale 3% above the transistors
   The model's first parameters (R, the window and C at the code from trim_array alone) gave about
   103.4 kHz at code 23 and 50 mV at the typical corner, where the whole circuit gave 100.25 kHz. The
   integrating capacitance measured from OUT to S with the core's switches in place is only 10.7 fF
   above trim_array's, so C was not the cause. The OTA's finite unity-gain frequency in the integrating
   connection (5.71 MHz at tt) lets S trail VP by slope/(2·pi·fu), about 1.1 mV on each ramp, a gain
   error of 1/(2·pi·fu·R·C), about 2.3%. The model now takes fu and the open-loop gain from a block run
   of the OTA in that connection, and the ping-pong handover (the idle OTA parked at the centre tap and
   switched in about 1 us after the crossing) from the phase generator, which moved full scale by
   another 0.4%. With the fu term set to 1 THz the model returned to 103.43 kHz.

Model clamp and step
   A smooth clamp on the model OTA's output leaked about 9 mV into its input and made the half periods
   unequal, so the clamp is now exponential. A 20 ns step put the model's reversals on the step grid and
   read full scale 0.14% high. The model runs with a 4 ns step at full scale, scaled up below 5 mV,
   which agrees with a 1 ns step within 0.003%.

Reversal gate edge ahead of the crossing
   At the fast corner and 2 mV/us the window comparator trips at VL about 25 ns before OUT - VK crosses
   its tap, so the model's delay deck found no gate edge after the crossing. The gate edges are now
   taken from the start of each ramp.

Calibration tap slow at the fast corner
   At the fast corner the whole circuit on the calibration tap runs 2.20% slower than on the shunt path
   after the logic's 2552/2500 window ratio (``signoff sim trimmed``, code 50), against +0.01% at tt and
   +0.08% at slow. A candidate cause is the leak of the two shunt switches on A in calibration phase 1
   (about 11.6 nA each out of A at ff and 85 C, with A near 41 mV and both shunt terminals at 0 V), of
   which about 18% would reach S. It has not been confirmed by a run or mended, and the model does not
   carry it.

Icarus reports a known value as unknown
   Icarus 13's ``$isunknown`` returned true for a fully known concatenation of the outputs, so the reset
   test counted unknowns that were not there. The test reduces the outputs with ``^`` and compares the
   result with ``1'bx`` instead.

Input resistance drift at the fast corner after the switch repair
   After the calibration switch was repaired, ``resistance_tc`` gave 0.264% from -20 to 85 C at the fast
   corner against the 0.2% budget, where it had given 0.191% (CI sign-off run). The deck holds the
   input switch in shunt phase 1 and measures the current into S at each temperature. Operating-point
   runs of the same deck showed that the old switch's leak at 85 C added current into S and hid part of
   the drift of the passives at the best-case corner. With the new pair, and with its M-side device
   removed altogether, the deck gives 0.264 to 0.286%, so the pair itself adds nothing. The length of
   the rhigh section that balances the two coefficients was then varied with Rrest adjusted to hold
   250 kOhm at tt. At 5.18 um the slow and fast corners drift by 0.186 and 0.264%, at 5.4 um by 0.267
   and 0.201%, at 5.6 um by 0.342 and 0.144%, and at 4.9 um by 0.082 and 0.343%. The two corners move in
   opposite directions, so the best single length (about 5.29 um) leaves about 0.225% at both, above
   the budget. Meeting 0.2% needs a resistor pair whose coefficients track better over the wcs and bcs
   corners, or a trim of full scale that follows temperature. Neither is built.

PULSE lost under a relaxed relative tolerance
   To find what the solver's tolerances cost, ``full_scale_typical`` was run at tt with reltol = 1e-3
   (and the default charge tolerance) in place of reltol = 1e-4 and chgtol = 3e-16. The run took 98 s of
   CPU and 7,545 accepted time points against 425 s and 25,709, but gave no rate: SLOPE reversed every
   10 us as it should and the integrator's triangle was sound, yet PULSE rose only once, in the first
   microseconds. The one-shot's edge pulse of about 1 ns was again shorter than the solver's steps
   across a SLOPE edge, as in the entry above. A relaxed tolerance therefore waits for a one-shot whose
   edge pulse a bias current sets, and for the comparison of figures that every bench with changed
   tolerances needs.

One-shot rebuilt on a bias-current edge and threshold
   The one-shot's edge pulse came from four inverters of L = 1 um and lasted about 1 ns at the fast
   corner, and its width compared a ramp from the bias against an inverter's threshold near half supply,
   so it reached 4.16 and 1.37 us at two crossings. Each SLOPE edge is now delayed by 12.5 nA from
   IB_OS charging a gate, which gives an edge pulse of 34 to 103 ns over the corners and crossings, and
   the ramp ends where sixteen units of a reference device, at the reference's current, turn off, UT ln
   16 above VSS. The width is then C UT ln 16 over a current from IB_OS, 1.88 to 3.43 us
   (``signoff sim`` of ``one_shot`` at the corners and crossings, schematic). Three faults were met on
   the way. The detector's 32 um2 gate pulled its reference VA down by 0.1 V at each edge, so VA has
   150 fF and the detector a smaller gate. Copies of 0.5/2 um mirrored from a single 4/2 um diode carried
   1.11 to 1.36 times their share over the corners, so the diode is now eight 0.5/2 um fingers, like the
   copies.
   The operating point found a second state with PULSE high and the ramp at VDD, which held PULSE until
   the next edge and counted as a missed pulse, so a device from the ramp to VA now ends a pulse once
   the ramp stands well above its threshold.

READY's static trip over mismatch
   The first threshold sense sank its drop current through four 0.5/8 um devices mirrored from a diode of
   the same size, fed by a PMOS copy of the core current. Its trip at the slow corner spread by 35 mV
   (one sigma) over 30 mismatch samples, and one sample stayed above 1.08 V, because a weak-inversion
   mirror of 4 um2 devices mismatches by about 8% (30 seeded samples of one pair). A sink copied
   straight from VBN set the trip 0.15 V high at the fast corner, where XMN1 runs below 4 UT of drain
   voltage and every saturated copy carries about 10% more. The sink is now a copy of XMN2 with a copy
   of R1, degenerated like the core, and the threshold device sits on its source at XMN1's current
   density. The trip spreads by 12 mV over 30 samples at the slow corner (0.948 to 1.002 V on the 1 ms
   and 10 ms ramps).

READY on the 10 us ramp
   The 6.9 MOhm drop resistor carries about 300 fF at each end, so its drop takes about 2 us to form
   once the core starts. With its n-well on VSS the sense lagged the 10 us ramp by about 0.25 V. With the
   well on VDD it leads instead, and READY rose at 0.33 V at the fast corner, where the core starts at
   0.35 V. The sense is now held at VSS until the core starts, and READY also waits until the drop
   exceeds a PMOS threshold (0.3 to 0.5 V), so on the 10 us ramp it rises at 0.60 to 0.76 V at the fast
   corner and its crossings and at 0.84 to 1.00 V elsewhere. The early rise at the fast corner is left
   as it is, because the static trip holds on the 1 ms and 10 ms ramps and the logic's 256 us wait
   starts from READY.

READY decks stopping with 'timestep too small'
   Several forms of the sense stopped ``bias_startup`` with 'timestep too small', most naming en: a
   CMOS Schmitt stage on the trip that flipped at 0.38 V in mismatch samples at the slow corner, a
   device gated by EN on the sense's hold switch, a hysteresis current switched onto the sense, and a
   0.3/0.13 um switch that shorted 5% of the drop within a nanosecond. A plain inverter follows the trip
   now, the hold switch is gated by a buffered copy of EN, and the hysteresis switch is 0.15/4 um, so
   the sense settles over nanoseconds. With these, 60 mismatch runs at the slow corner and 120 seeded
   runs of a copy of the deck at the three corners ran to their end. Two devices of the sense were first
   named XMP1 and XMP2 like the core's mirror; ngspice raised no error for the kit's devices and
   simulated all four.

Block benches that stop after the bias change
   With the new sense the watchdog bench stopped at 6.70 ms at the typical corner, naming xbias.vcn,
   inside the watchdog's own threshold stage while every node of the bias stood still. Each of five
   small changes to the bias let it run, and it runs with the hold switch at L = 4 um (2.33, 3.38 and
   1.43 ms at the three corners). The comparators bench stops at 27 us at the slow corner in the window
   comparator (vwin#branch), after an operating point that failed and fell back to a transient one. The
   previous bias with an inert 6.7 MOhm branch added stops at the same point, so the window comparator's
   decision at that corner is one small change away from stopping. It is not mended.

Longer counting window at the slow corner
   With the counting window moved past the start-up transient (fourth pulse, eight intervals), the
   slow corner's full-scale run of ``trimmed`` (code 3, old one-shot and handover comparator) stopped
   with 'timestep too small' at 154.2 us, naming vref, after 28,637 accepted time points and 801 s of
   CPU. The shorter window of the earlier benches had ended at 133 us, before this point. The stop is
   of the kind recorded above for the window comparator's keeper, so the longer window exposes it
   rather than causing it.

Relaxed solver tolerances on the whole circuit
   With the keeper-free window comparator candidate in place of the converter's, the typical full-scale deck
   (``full_scale_typical`` at tt, code 23, extracted core) was run once with each of several solver
   settings against the settings of every whole-circuit deck (gear, reltol 1e-4, chgtol 3e-16, steps
   of 20 ns at most), which gave 100.659 kHz and 12.8165 uA from 29,231 accepted time points. With
   reltol 1e-3 the run stops with 'timestep too small' at 32.7 us, with the default charge tolerance
   or 3e-16 and with step limits of 20 ns, 100 ns or none. It also stops, between 13.7 and 36.4 us,
   with trapezoidal integration, gmin 1e-11, itl4 100, pivrel 1e-2, the Sparse solver in place of KLU,
   rshunt 1e12, abstol 1e-10 with vntol 1e-5, and maxord 1. The named node is the first node of the
   deck that the solver tests (vref, en, t5 or sp), and the nodes that move fastest at the stop are
   those of the swap dwell in the phase generator. Removing the dwell's Schmitt feedback, giving it
   ideal capacitors in place of its MIM loads, or adding 9 fF at its output each moved the stop to
   another time (5.9 to 16.6 us), so the stop belongs to no single block. With reltol 3e-4 and 20 ns
   steps the run ends (100.654 kHz, 12.8154 uA, 21,505 points, 22% less CPU), but with 35 ns and 50 ns
   limits it stops at 102 and 42.6 us. With reltol 1e-4 a 50 ns limit ends (100.659 kHz, 26,210 points)
   and no limit stops at 26.4 us, and the default charge tolerance stops at 62.6 us. The 2.5 mV deck of
   ``low_input`` at tt ran to its end with a 200 ns limit (5.03156 kHz, 19,372 points) and stopped at
   795 us with a 100 ns limit. Since a setting that ends at one corner stops at another point of the
   same run with a small change, the tolerances and the 20 ns limit are kept, and the whole-circuit
   runs are shortened instead.

Stored null drooping at the bottom rail
   In the recovery deck at the fast corner (85 C, mismatch samples 2 and 3, with the keeper-free window
   comparator), an OTA that integrates with OUT near 0 V loses its stored null. Its output-side storage
   switch (one NMOS at VGS = 0 with 0.3 V across it) leaks about 0.3 nA out of the storage node, which
   falls by 43 mV in about 150 us, a 5 to 6 mV input offset through the auxiliary pair. That is more
   than the -5 mV of reversed input, so OUT climbs back to the centre, is handed over and re-nulled,
   and the cycle repeats every 0.4 ms. Each handover restarts the watchdog, so it never swaps. In
   sample 2 OUT ran on through VH and gave a PULSE during the reversed input, and the converter then
   resumed from the top rail after 556.5 us. At the top rail the switch sits at VGS = -0.3 V and hardly
   leaks. A split switch whose middle node a third device holds on the centre tap while the OTA
   integrates kept the stored difference within 0.2 mV over 1.4 ms at the bottom rail (sample 3 deck
   with the devices added to the extracted core), and sample 3 then swapped after 1796 us and resumed
   at 4.911 kHz. It also leaks in proportion to the stored null while OUT is mid-range, so a 15.5 mV
   null decayed by 5 mV over 1.6 ms. The fix is not in the converter, because the drawn core must be
   redrawn with it and the autozero bench must first show its offset. This droop is the likely cause of
   the slow first period after a rail phase at 85 C, which no run has confirmed yet.

Handover hunting at the centre at zero input
   When both OTAs' residual offsets (about 22 uV) move OUT toward the centre at zero input, HAND falls,
   and 1 us later the incoming OTA connects with its output still at its storage level (0.3148 V
   against 0.300 V). OUT steps by about 13 mV, more than the handover hysteresis, so HAND returns at
   once, every 21 to 23 us. This ran from 0.28 to 1.03 ms in recovery sample 2 and from 2.45 to 3.0 ms
   in sample 3. It makes no pulses, but it holds off the watchdog and costs 76,000 to 94,000 time
   points per ms, so the recovery samples took 1,583 to over 5,970 CPU seconds. It is not mended. The
   recovery deck now stops after 80,000 time points, so such a run fails with no figure instead of
   holding CI for over an hour.

Runts on SLOPE from the keeper-free window comparator
   In recovery sample 3 the keeper-free window comparator candidate gave a 3 to 4 ns runt on SLOPE at each VH
   decision after recovery, then the real edge 42 to 860 ns later. Its latch output X swings only 0.1
   to 0.3 V above its diode load, so the set device drives QB to about 0.66 V against its 70 nA pull-up,
   near the NAND's switching level.

Watchdog latch flipping in one step
   In recovery sample 2 the watchdog's output latch flipped at 1026.93 us within a step of under 1 ns
   while its set, reset and clear inputs were all low, at the start of a HAND edge. Nothing in the
   circuit drives the latch there, so this is taken to be a solver jump at a CMOS latch node of about
   1 fF. It was not investigated further.

Keeper-free window comparator candidate
   The candidate has a matched first stage of two PMOS input pairs on one load under common-mode
   feedback, a second gain stage, and a latch on a 650 nA tail that sets an SR latch. It decides in
   35.7, 44.3 and 23.1 ns at tt, slow and fast (comparators, sim) with no chatter at tt, and its
   nominal width error is -0.250, -0.676 and -0.531 mV (comparators_match, sim), but it draws 3.2, 2.6
   and 4.6 uA, and it is not in the converter for three reasons. First, over 30 mismatch samples its
   width error spreads from -4.16 to +1.29 mV at tt (3.21 mV at 3 sigma against 0.8 mV) and much wider
   at slow and fast, because the mismatch current of its first-stage sinks acts through the input
   pairs' nonlinearity and does not cancel in the width. Second, its latch loads (0.2/0.3 um) have
   about 16 mV of threshold mismatch, far beyond the 1.05 cross-coupled ratio, so a sample can leave
   the latch not bistable with X at 0.27 V, and the set devices then fire on X alone and make runts on
   SLOPE. A ratio that covers the mismatch adds about 20 ns at slow. Third, its first form gave the
   model a negative t0 at fast and no delays at slow. That form tripped 28 mV early at slow because
   the first-stage sink gate crept up over 10 us after a transient operating point, and in sample 29
   the slow common-mode feedback let the gain resistor collapse the gain during a 0.5 us approach.
   Fixed sinks on their own mirror with small trimmed sinks under the feedback mended both, and
   widened the spread. Longer fixed sinks took 17 us to start, single start-up devices fed the sink
   mirror in normal states (7.7 uA at fast), and a fixed part of 91% ran the trim out of range at fast.
