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

The figures below come from sign-off runs of CI (`bash .ci/run` on a clean clone) on this machine. The
full_scale_typical, trimmed, low_input, supply_range, startup and recovery rows come from the run whose
whole-circuit decks count two periods after their settling pulses (clean clone of 8fd46dd), the other rows from earlier CI runs,
and those marked (sim) from `signoff sim` runs of the same bench at that corner. Whole-circuit benches and
`autozero` simulate the extracted integrator_core with the other blocks as schematics (transistors with
junction areas and estimated wire loads). The block benches simulate schematics. The typical corner is
tt at 1.2 V and 27 C, the slow corner ss at 1.08 V and -20 C with worst-case passives, and the fast
corner ff at 1.32 V and 85 C with best-case passives. A dash marks a run that stopped (with ngspice's
'timestep too small', at a run-time limit or at the recovery deck's limit of 80,000 time points)
before it gave a figure. At the slow corner the trimmed bench's full-scale and 25 mV runs gave 99.93
and 50.30 kHz, but its tap run stopped at 55.5 us, so the bench gave no slow figures. Every miss and every dash is listed in `signoff/pending`
with its reason.

| Row | Limit | Typical | Slow | Fast | Bench |
|---|---|---|---|---|---|
| Full-scale rate, typical code 23 | 98 to 102 kHz | 100.16 kHz |  |  | full_scale_typical |
| Supply current at full scale | 15 uA max | 12.52 uA |  |  | full_scale_typical |
| PULSE width at full scale, code 23 | 1.5 to 4 us | 2.85 us |  |  | full_scale_typical |
| Full-scale rate, the model's code | 98 to 102 kHz | 100.16 kHz at code 23 | - (code 3) | 100.07 kHz at code 50 | trimmed |
| Rate at 25 mV, same code | 49 to 51 kHz | 50.15 kHz | - | 49.93 kHz | trimmed |
| Reversal delay, OUT - VK at its tap to the switch gates | 100 ns max | 65.7 ns | - | 55.9 ns | trimmed |
| PULSE width at full scale, the model's code | 1.5 to 4 us | 2.85 us | - | 1.87 us | trimmed |
| Residual delay, T(50 mV) - T(25 mV)/2 | 40 ns, magnitude | +15.2 ns | - | -20.9 ns | trimmed |
| Model's residual delay against the transistors' | 10 ns, magnitude | -9.2 ns | - | +8.0 ns | trimmed |
| Calibration tap against the shunt path |  | +0.01% | - | -2.20% | trimmed |
| Second half of each counting window against the first | 0.05%, magnitude | 0.0006% | - | 0.0001% | trimmed |
| Rate at 2.5 mV | 4.75 to 5.25 kHz | 5.02 kHz at code 23 | 5.05 kHz at code 3 | 5.04 kHz at code 50 | low_input |
| Second period at 2.5 mV against the first | 0.05%, magnitude | 0.007% | 0.006% | 0.0001% | low_input |
| Supply sensitivity, 1.08 to 1.32 V | 1% max | 0.266% | - | 0.358% | supply_range |
| Residual offset A, mean + 3 sigma, 30 samples | 200 uV (50 uV stretch) | 13.7 uV |  |  | autozero |
| Residual offset B, mean + 3 sigma, 30 samples | 200 uV (50 uV stretch) | 12.6 uV |  |  | autozero |
| First valid pulse after a 10 us ramp | 200 us max | 23.1 us | 31.9 us | 15.3 us | startup |
| CAL_SEL after the logic's 256 us wait, bias and logic (sim) | 300 us max | 265.5 us | 266.5 us | 263.5 us | logic_release |
| Recovery, time to resume at 2.5 mV, 3 samples | 400 us max |  |  | 128.0 us, then a stop at 6.34 ms; two samples hit the 80,000-point limit | recovery |
| Rate at 2.5 mV after recovery, 3 samples | 4.75 to 5.25 kHz |  |  | -, -, - | recovery |
| Integrator loop phase margin, codes 0, 32, 63 | 60 deg min | 74.1 deg | 73.4 deg | 66.9 deg | integrator_loop |
| Nulling loop phase margin | 45 deg min | 88.4 deg | 88.1 deg | 87.8 deg | nulling_loop |
| Bias settling, 10 us and 1 ms ramps (sim) | 50 us max | 0, 0 us | 0.01, 0 us | 0, 0 us | bias_startup |
| READY on the 10 us ramp (sim) | 1.03 V max | 0.838 V | 0.997 V | 0.684 V | bias_startup |
| READY's static trip, 1 ms and 10 ms ramps (sim) | 0.90 to 1.03 V | 0.950, 0.944 V | 0.979, 0.973 V | 0.951, 0.951 V | bias_startup |
| READY's static trip, 30 mismatch samples on both ramps (sim) | 0.90 to 1.03 V |  | 0.948 to 1.002 V |  | bias_startup |
| READY's rise after the start of a 10 us ramp (sim) | 30 us max | 6.99 us | 9.24 us | 5.18 us | bias_startup |
| Window comparator decision at 40 mV/us | 50 ns budget | 65.6 ns | 76.6 ns | 56.3 ns | comparators |
| Window trips, high and low | 10 mV | 2.4, -0.6 mV | 1.5, 2.4 mV | 1.5, 0.6 mV | comparators |
| Handover trip and hysteresis | 10 mV, 0 to 10 mV | -0.09, 3.8 mV (sim) | -0.24, 4.9 mV (sim) | -0.17, 3.2 mV (sim) | comparators |
| Wrong decisions with OUT at either rail, both comparators | 0 | 0 | 0 | 0 | comparators |
| Extra SLOPE edges with VK stepped back 9 mV | 0 | 0 | 0 | 0 | comparators_chatter |
| Window width error at 50 mV | 0.8 mV | 0.08 mV | -0.06 mV | -0.64 mV | comparators_match |
| Window width error, 3 sigma of 30 samples | 0.8 mV | 3.47 mV |  |  | comparators_match |
| Handover trip and hysteresis over 30 samples | 10 mV, 0 to 10 mV | -5.37 to +5.35 mV, 6.78 to 8.18 mV (sim) |  |  | comparators_handover |
| One-shot width (sim) | 1.5 to 4 us | 2.86 us | 3.43 us | 1.88 us | one_shot |
| One-shot edge pulse (sim) | 10 ns min | 64.1 ns | 102.6 ns | 41.7 ns | one_shot |
| SLOPE edges without exactly one PULSE (sim) | 0 | 0 | 0 | 0 | one_shot |
| Watchdog period | 1.2 to 4 ms | 2.33 ms (sim) | 3.38 ms (sim) | 1.43 ms (sim) | watchdog |
| Input resistance change, -20 to 85 C | 0.2% budget | 0.015% | 0.186% | 0.264% | resistance_tc |
| OTA A offset in the drawn core, no mismatch | 20 uV | -4.80 uV | -3.86 uV | -6.39 uV | core_offset (integrator_core.toml) |
| INL, 16 model points after trim | 0.3% max (0.1% stretch) | 0.030% at code 23 (sim) | 0.150% at code 3 | 0.062% at code 50 | linearity |
| Full-scale drift, trimmed at one end of -20 to 85 C and run at the other, model | 0.2% | 0.418% | 0.261% | 0.356% | drift |
| Model against transistors at full scale, same code | 1% max | +0.123% | - | -0.029% | trimmed |
| Calibration time, model and logic, worst of three cases | 30 ms max | 27.2 ms | 28.1 ms | 26.5 ms | calibration |
| Calibration bench failures | 0 | 0 | 0 | 0 | calibration |
| Unknown outputs after reset, Icarus | 0 | 0 |  |  | logic_reset |
| Flow violations; setup and hold slack at the flow's slow and fast corners, 5% derate | 0; 0 ns min | 0; slow 498.9 and 0.289 ns, fast 499.6 and 0.122 ns |  |  | logic_flow |

The 1 mV run of design-review case S1 (`make one-millivolt`, outside CI) is recorded in
`doc/design_review.rst`, and the block benches at the crossings of the ranges (`make crossings`) in
`doc/crossings.rst`.

## Set-up

The project needs the sign-off tool `signoff`, which judges every row of the specification. Only
`SIGNOFF PASS` on its last line is signed off; `SIGNOFF OPEN` means that every failure is listed in
`signoff/pending`. It also needs ngspice 45 with Verilator (for d_cosim), KLayout (to draw integrator_core and run the
kit's DRC deck), Magic and Netgen (for extraction and LVS), Python 3 with NumPy and pytest, and the IHP
SG13G2 PDK under `$PDK_ROOT`. The model is compiled by OpenVAF. The calibration logic also needs Icarus Verilog (the `iverilog` package) for
its reset test, and the stock OpenROAD flow scripts under `$FLOW_HOME` with Yosys and OpenROAD.

Run the logic's reset test, or take the logic through the flow on sg13g2_stdcell at the slow and fast
corners into `build/logic_flow` (about five minutes):

    make logic-reset
    make logic-flow

Run the typical full-scale simulation (it builds the logic and the drawn core first):

    make sim

Run the tests:

    make test

`bash .ci/run` installs what is missing, builds the logic and the layout from source, runs `signoff run`
on each configuration in `signoff/` (the models configuration and the drawn core's analog
configuration), prints `signoff/pending`, runs the tests and prints its own CPU minutes (user and
system, its children included) and wall minutes. The whole-circuit benches dominate its time. Each of
their runs ends its log with ngspice's time points and CPU time (`rusage all`), so the cost of every run
can be read from `build/signoff/*/spec/*/*/run.log` or the command benches' run logs.

Run the whole circuit at its trimmed code at 2.5, 5, 10, 20, 30, 40 and 50 mV at each corner against the
model (outside CI; several CPU hours). Each corner's points and every run that stopped go to
`build/transfer_CORNER.txt`, with the delay from a fit of the pulse interval against the inverse input:

    make transfer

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
| `logic/` | `calibration.sv` and its d_cosim wrapper, built with Verilator through ngspice's `vlnggen`, the Icarus reset testbench, and the flow's configuration and constraints in `flow/` |
| `model/` | `fount_tally.va`, the Verilog-A model of the converter for OpenVAF (`make model`) |
| `benches/` | ngspice decks and the command benches (`trimmed.py`, `low_input.py`, `delay_terms.py`, the model's `model.py`, `linearity.py` and `drift.py`, the calibration bench `calibration.py` around the model, and the logic's `logic_reset.sh` and `logic_flow.sh`) |
| `measure/` | Pulse-rate, first-valid-pulse and INL measurement, with tests in `tests/` |
| `signoff/` | The models configuration (`fount_tally.toml`), the drawn core's analog configuration (`integrator_core.toml`), the locked limits and the pending list |
| `sweeps/` | Runs too long for CI: the crossings of the ranges (`make crossings`), 1 mV at the fast corner (`make one-millivolt`), the delay terms (`make delay-terms`), the transfer curve on transistors (`make transfer`) and the model's full scale over temperature, which `make plots` draws with the linearity points into the datasheet's plots (`doc/plots.py`) |
| `doc/` | The datasheet, design review, design failures, the crossings record and the plots |
