# fount-tally

fount-tally is a charge-metering voltage-to-frequency converter IP for IHP SG13G2. It turns the voltage
across a low-side current shunt (0 to 50 mV) into pulses at 2 kHz/mV, 100 kHz at full scale, for a fuel
gauge to count. It runs from the always-on 1.2 V rail (1.08 to 1.32 V) on less than 15 uA, from -20 to
85 C.

The shunt current charges a 5 pF integrating capacitor through a 250 kOhm resistor. A window comparator
reverses the input at each edge of a 0.4 V window, so the integrator's output is a triangle whose half
period is R·C·dV/Vs, and a one-shot gives one pulse for each half period. Two auto-zeroed OTAs take turns
in a ping-pong: while one integrates, the other stores its nulling voltage on its auxiliary pair, and a
second comparator hands the integration over at the window's centre. Because the input is reversed at
each ramp, an OTA's residual offset enters the rate to second order only. After start-up, a
successive-approximation search sets a six-bit capacitor trim against a 50 mV tap of the reference.

```
            +-------------+      +------------------------------+
 SP ------->|             |  S   |  integrator_core             |   OUT
 SN ------->| input_switch|----->|  OTA A <-> OTA B, storage    |-------+----------------+
            |  Rc + Rrest |  VP  |  trim_array (Cfix + 6 bits)  |       |                |
 VREF -+    +-------------+----->+------------------------------+       v                v
       |          ^  ^                      ^  ^                +----------------+ +-------------------+
       v          |  | PH1/PH2      INTx/NULx  |                | window         | | handover          |
 +-----------+    |  +------------+--------+   |                | comparator     | | comparator        |
 | reference |    |               | phase_ |<--+--- SWAP ---+   +----------------+ +-------------------+
 | divider   |----+ T50           | gener- |<---------------|------- SLOPE ---+         | HAND
 +-----------+  T100 T300 T500    | ator   |<---------------|-----------------|---------+
                                  +--------+           +----------+           |    +----------+
 EN ---> bias (READY, IB) ---> every block             | watchdog |<- HAND    +--->| one_shot |---> PULSE
 CLK --> logic/calibration.sv  <- SLOPE, READY         +----------+                +----------+
          -> TRIM[5:0], CAL_SEL, CAL_DONE
```

## Results

The figures below come from the sign-off run of CI (`bash .ci/run` on a clean clone) on this machine,
except those marked (sim), which come from `signoff sim` runs of the same bench at that corner after the
code search's trial runs were corrected to count from the third pulse. Whole-circuit benches and
`autozero` simulate the extracted integrator_core with the other blocks as schematics (transistors with
junction areas and estimated wire loads). The block benches simulate schematics. The typical corner is
tt at 1.2 V and 27 C, the slow corner ss at 1.08 V and -20 C with worst-case passives, and the fast
corner ff at 1.32 V and 85 C with best-case passives. A dash marks a run that stopped with ngspice's
'timestep too small' before it gave a figure. Every miss and every dash is listed in `signoff/pending`
with its reason.

| Row | Limit | Typical | Slow | Fast | Bench |
|---|---|---|---|---|---|
@TABLE@

The 1 mV run of design-review case S1 (`make one-millivolt`, outside CI) is recorded in
`doc/design_review.rst`, and the block benches at the crossings of the ranges (`make crossings`) in
`doc/crossings.rst`.

## Set-up

The project needs the sign-off tool `signoff`, which judges every row of the specification. Only
`SIGNOFF PASS` on its last line is signed off; `SIGNOFF OPEN` means that every failure is listed in
`signoff/pending`. It also needs ngspice 45 with Verilator (for d_cosim), Python 3 with NumPy and pytest,
and the IHP SG13G2 PDK under `$PDK_ROOT`.

Run the typical full-scale simulation (it builds the logic first):

    make sim

Run the tests:

    make test

`bash .ci/run` installs what is missing, builds the logic from source, runs `signoff run` on each
configuration in `signoff/`, prints `signoff/pending` and runs the tests.

## Departures from the specification

The input resistance is 250 kOhm of rppd and rhigh in series (about 232 and 18 kOhm), not rhigh alone. A
250 kOhm rhigh resistor drifts by -2300 ppm/K, about 11% of full scale from -20 to 85 C, and its 25%
process spread with the capacitors' 10% needs a trim range that six bits of about 0.9% cannot give. The
two coefficients cancel in the series pair, and the process spread then needs C from 0.82 to 1.25 of
5 pF, which the array covers.

The window comparator compares OUT against VK, a tap of the input resistance 18.2 kOhm (k = 0.073 of R)
from the summing node, not against the amplifier's reference input. Every delay at a reversal (the
comparator, the switch drive, the settling of the summing node and the ping-pong swap) lengthens each half
period by twice its value and bends the transfer curve by about 0.0047% of full scale per ns. VK sits
k·Vs from VP, so both window edges move inward by k·Vs and each half period shortens by 2·k·R·C, which
cancels a constant delay at every input. The section between VK and the summing node is rppd alone, so k
is a ratio of like resistors, and R·C is trimmed to a constant, so k·R·C is the same at every corner.

## Files

| Folder | Contents |
|---|---|
| `cells/` | One block a file, hand-written SPICE on sg13_lv devices and the kit's passives, `fount_tally.spice` the top |
| `layout/` | `integrator_core.py`, the klayout.db script that draws integrator_core (`make layout`), and the script that renders its picture (`make layout-png`) |
| `logic/` | `calibration.sv` and its d_cosim wrapper, built with Verilator through ngspice's `vlnggen` |
| `benches/` | ngspice decks and the command benches (`trimmed.py`, `low_input.py`, `delay_terms.py`) |
| `measure/` | Pulse-rate, first-valid-pulse and INL measurement, with tests in `tests/` |
| `signoff/` | The models configuration (`fount_tally.toml`), the drawn core's analog configuration (`integrator_core.toml`), the locked limits and the pending list |
| `sweeps/` | Runs too long for CI: the crossings of the ranges (`make crossings`), 1 mV at the fast corner (`make one-millivolt`) and the delay terms (`make delay-terms`) |
| `doc/` | Design review, design failures, the crossings record and the layout picture |
