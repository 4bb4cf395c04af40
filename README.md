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

Every figure below comes from the schematic (transistors with junction areas and estimated wire
loads, no layout yet) in one `signoff run signoff/fount_tally.toml` on this machine. The typical corner
is tt at 1.2 V and 27 C. The slow corner is ss at 1.08 V and -20 C with worst-case passives, and the fast
corner is ff at 1.32 V and 85 C with best-case passives. A dash means that the run at that corner stopped with ngspice's 'timestep too small' before it gave a
figure (see `signoff/pending` and `doc/failures.rst`). The whole circuit converts at every corner where a
run finished, but only the typical corner finishes every bench so far.

| Row | Limit | Typical | Slow | Fast | Bench |
|---|---|---|---|---|---|
| Full-scale rate, typical code 21 | 98 to 102 kHz | 100.18 kHz | | | full_scale_typical |
| Supply current at full scale | 15 uA max | 11.67 uA | | | full_scale_typical |
| PULSE width at full scale | 1.5 to 4 us | 2.48 us | | | full_scale_typical |
| Full-scale rate, searched code | 98 to 102 kHz | 100.18 kHz (code 21) | - | - (97.23 kHz at the trial code 51) | trimmed |
| Rate at 25 mV, same code | 49 to 51 kHz | 50.67 kHz | - | - | trimmed |
| Reversal delay | 100 ns max | 54.4 ns | - | - | trimmed |
| Effective delay, T(50 mV) - T(25 mV)/2 | 50 ns budget | 114 ns | | | trimmed |
| Calibration tap against the shunt path | | -0.05% | | | trimmed |
| Rate at 2.5 mV | 4.75 to 5.25 kHz | 5.12 kHz | - | 4.91 kHz | low_input |
| Supply sensitivity, 1.08 to 1.32 V | 1% max | 0.32% | - | 0.38% | supply_range |
| Residual offset A, mean + 3 sigma, 30 samples | 200 uV | 13.9 uV | | | autozero |
| Residual offset B, mean + 3 sigma, 30 samples | 200 uV | 15.0 uV | | | autozero |
| First valid pulse after a 10 us ramp | 200 us max | 5.0 us | 9.7 us | 15.0 us | startup |
| Integrator loop phase margin, codes 0, 32, 63 | 60 deg min | 76.3 deg | 72.8 deg | 70.2 deg | integrator_loop |
| Nulling loop phase margin | 45 deg min | 87.7 deg | 87.5 deg | 87.0 deg | nulling_loop |
| Bias settling, 10 us ramp | 50 us max | 0.24 us | 0.46 us | 0.16 us | bias_startup |
| READY trip on the 10 us ramp | 1.03 V budget | 1.006 V | 1.063 V | 1.009 V | bias_startup |
| Window comparator decision at 40 mV/us | 50 ns budget | 49.0 ns | 74.9 ns | 43.2 ns | comparators |
| Handover hysteresis | 10 mV max | 4.8 mV | 6.1 mV | 4.5 mV | comparators |
| One-shot width | 1.5 to 4 us | 2.44 us | 3.42 us | 1.67 us | one_shot |
| Input resistance change, -20 to 85 C | 0.2% budget | 0.015% | 0.212% | 0.202% | resistance_tc |
| INL, model points | 0.3% max | | | | not built |
| Calibration time, model and logic | 30 ms max | | | | not built |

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
