Crossings of the ranges
=======================

The block benches were run once at four corners that cross the specification's ranges, outside CI, with
``make crossings`` (``sweeps/crossings.sh`` on the configuration ``sweeps/crossings.toml``). Every figure
below is from the schematic blocks with their estimated wire loads, and the autozero bench uses the
extracted integrator core. Each ran as a single nominal sample. The handover and watchdog rows come from
later runs of ``comparators`` and ``watchdog`` alone on the same configuration, after the handover
comparator was rebuilt and the watchdog's threshold became a Schmitt trigger.

.. list-table:: Crossing corners
   :header-rows: 1

   * - Corner
     - Transistors
     - Supply
     - Temperature
     - Resistors and capacitors
   * - slow_cold_high
     - ss
     - 1.32 V
     - -20 C
     - wcs
   * - fast_hot_low
     - ff
     - 1.08 V
     - 85 C
     - bcs
   * - slow_passives_bcs
     - ss
     - 1.08 V
     - -20 C
     - bcs
   * - fast_passives_wcs
     - ff
     - 1.32 V
     - 85 C
     - wcs

.. list-table:: Results (a star marks a miss)
   :header-rows: 1

   * - Figure (limit)
     - slow_cold_high
     - fast_hot_low
     - slow_passives_bcs
     - fast_passives_wcs
   * - READY's static trip, 1 ms and 10 ms ramps (0.90 to 1.03 V)
     - 0.980, 0.973 V
     - 0.951, 0.951 V
     - 0.986, 0.981 V
     - 0.945, 0.946 V
   * - READY on the 10 us ramp (1.03 V)
     - 0.996 V
     - 0.756 V
     - 0.997 V
     - 0.604 V
   * - READY's rise after the start of the 10 us ramp (30 us)
     - 7.54 us
     - 7.00 us
     - 9.23 us
     - 4.57 us
   * - Bias settling (50 us)
     - 0.05 us
     - 0 us
     - 0 us
     - 0 us
   * - Window comparator decision (50 ns)
     - 69.7 ns *
     - 58.1 ns *
     - 87.4 ns *
     - 62.1 ns *
   * - Window trips, high and low (10 mV)
     - 2.2, -0.6 mV
     - 1.3, 0.7 mV
     - 2.0, 4.0 mV
     - 2.7, -2.3 mV
   * - Handover trip and hysteresis (10 mV)
     - -0.13, 4.9 mV
     - -0.15, 3.2 mV
     - -0.27, 4.5 mV
     - -0.23, 3.5 mV
   * - Wrong decisions at the rails (0)
     - 0
     - 0
     - 0
     - 0
   * - Integrator loop phase margin (60 deg)
     - 80.0 deg
     - 65.8 deg
     - 62.8 deg
     - 78.6 deg
   * - Nulling loop phase margin (45 deg)
     - 89.4 deg
     - 87.1 deg
     - 86.6 deg
     - 89.2 deg
   * - One-shot width (1.5 to 4 us), missed pulses (0)
     - 3.39 us, 0
     - 1.90 us, 0
     - 2.41 us, 0
     - 2.35 us, 0
   * - One-shot edge pulse (10 ns)
     - 103.1 ns
     - 34.2 ns
     - 77.8 ns
     - 57.6 ns
   * - Input resistance drift, -20 to 85 C (0.2%)
     - 0.202% *
     - 0.204% *
     - 0.284% *
     - 0.297% *
   * - Watchdog period (1.2 to 4 ms)
     - 4.14 ms *
     - 1.198 ms *
     - 2.16 ms
     - 2.15 ms
   * - Residual offsets A and B, no mismatch (200 uV)
     - -4.5, -4.5 uV
     - -6.7, -6.8 uV
     - -4.2, -4.2 uV
     - -6.7, -6.7 uV

Every block kept working at every crossing: the bias started, the comparators decided on the right side
at both rails, both loops kept their margins, the one-shot gave one pulse for each edge and the watchdog
swapped. The misses are listed in ``signoff/pending`` under keys of the form ``crossing_*``.

The bias and one-shot rows come from a later run of the same two benches on the rebuilt supply sense and
one-shot (``signoff sim sweeps/crossings.toml bias_startup`` and ``one_shot``, one crossing at a time).
The other rows were not rerun. The one-shot now takes both its ramp current and its threshold from the
bias, so its width no longer follows the supply. On the 10 us ramp READY rises before the supply reaches
its static trip at the hot fast crossings, because the sense's drop is still forming there (see the
design failures). The watchdog's period still follows the supply, because it compares a ramp from a
bias current against a threshold near half supply, so the high supply at the cold slow corner and the
low supply at the hot fast corner stretch and shrink it past its range. The input resistance's drift
depends on the ratio of the rhigh and rppd sheet resistances, which the kit moves together at its
corners. Where the passives' corner is the opposite of the transistors', the drift reaches 0.28 to 0.30%.
That case has not been analysed further.
The window comparator's decision misses its budget at every corner, as it does at the slow, typical and
fast corners.
