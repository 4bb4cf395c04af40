fount-tally datasheet
=====================

fount-tally measures the current in a low-side shunt and turns it into pulses that your fuel gauge counts.
It integrates the shunt voltage on an auto-zeroed integrator and gives one pulse on PULSE for every
half period of the integrator's triangle, at 2 kHz per mV of shunt voltage (100 kHz at 50 mV). Each
pulse therefore stands for a fixed charge through the shunt. The IP runs from the always-on 1.2 V rail on
IHP SG13G2, draws about 12.5 uA at full scale, and trims its own scale against your 0.6 V reference after
every power-up.

Operation
---------

The shunt voltage drives a 250 kOhm input resistor into the summing node of an integrator whose capacitor
is about 5 pF. A window comparator reverses the input whenever the integrator's output reaches an edge of
a 0.4 V window, so each half period lasts R·C·dV/Vs and the pulse rate is Vs/(R·C·dV). Two OTAs take
turns at the integration. While one integrates, the other stores its own offset on two storage
capacitors, and a second comparator hands over at the window's centre. Because the input is reversed at
every ramp, any offset that remains enters the rate to second order only.

A six-bit capacitor trim sets R·C. After power-up the calibration logic applies a 50 mV tap of VREF in
place of the shunt, searches the trim code by counting pulses over 2.5 ms windows, keeps the code that
counts nearest to 100 kHz, and raises CAL_DONE. The search takes about 19 ms.

Counting charge
^^^^^^^^^^^^^^^

With a shunt of resistance Rsh, a current I gives Vs = I·Rsh and a rate of 2·10\ :sup:`6` Hz/V · I·Rsh,
so each pulse stands for a charge of

.. math::

   Q = \frac{1}{2 \cdot 10^{6}\ \mathrm{V^{-1}\,s^{-1}} \cdot R_{sh}}

For example, a 10 mOhm shunt gives 50 uC for each pulse and full scale at 5 A. Count PULSE only while
CAL_DONE is high. PULSE also runs during the search, because the converter then converts the
calibration tap, and those pulses are not charge.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 14 12 74

   * - Port
     - Direction
     - Description
   * - VDD, VSS
     - supply
     - Always-on rail, 1.08 to 1.32 V, and ground
   * - SP, SN
     - input
     - Shunt terminals, SP - SN from 0 to 50 mV, SN within 20 mV of VSS
   * - VREF
     - input
     - 0.6 V reference, loaded by about 1 uA
   * - CLK
     - input
     - 1 MHz clock for the calibration logic
   * - EN
     - input
     - Enable, active high. Low resets the logic and turns the bias off
   * - PULSE
     - output
     - One pulse of about 2.9 us for each half period of the triangle
   * - CAL_DONE
     - output
     - High once the trim code is set

Power-up and enable
-------------------

You can tie EN to VDD. The logic stays in reset until EN is high and the bias has raised READY, which
happens once its current has started and VDD is above 0.94 to 0.99 V, and the reset is released
synchronously to CLK. READY falls again about 25 mV lower. On a supply ramp of 10 us READY can rise
before the supply reaches that level, at 0.6 V or more at 85 C, while the bias is still settling. The search then starts after 256 us. If you pull EN low, the bias turns off, the
logic resets and CAL_DONE falls, and the next rise of EN runs the whole calibration again. A count outside
150 to 350 during the search restarts it once. A second such count leaves CAL_DONE low, which tells your
fuel gauge that the scale could not be set (for example with VREF missing).

When the load current stops or reverses, the integrator's output rests at a rail and no pulse comes. A
watchdog swaps the two OTAs about every 2 ms so that both keep a fresh null, and the converter resumes as
soon as the current returns.

Integration
^^^^^^^^^^^

* Drive VREF from a low-impedance 0.6 V source. The testbenches use 1 kOhm with 10 pF of decoupling.
* Route SP and SN as a Kelvin pair from the shunt. The input resistance is 250 kOhm, so a source
  resistance of 1 Ohm changes the scale by 4 ppm.
* Give CLK real edges. The logic counts SLOPE edges in CLK windows, so the clock's frequency error enters
  the trim directly.

Electrical characteristics
--------------------------

The corners are tt at 1.2 V and 27 C, slow (ss, 1.08 V, -20 C, worst-case passives) and fast (ff,
1.32 V, 85 C, best-case passives). Each figure names the bench that made it and the kind of netlist it
ran on. "Transistors" means the whole circuit with the drawn integrator_core extracted and every other
block as a schematic with junction areas and estimated wire loads. "Model" means the Verilog-A model
with its parameters measured on the blocks at that corner. Every figure comes from the sign-off run of
CI, except the full-scale rate at code 23, the supply current and the PULSE width, which come from
``signoff sim`` runs of the same benches after the one-shot and READY's supply sense were rebuilt. A
dash marks a run that gave no figure, and every such gap and every miss is explained under Open items.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 14 14

   * - Characteristic
     - Limit
     - Typical
     - Slow
     - Fast
     - Bench, netlist
   * - Full-scale rate at 50 mV, typical code 23
     - 98 to 102 kHz
     - 100.28 kHz
     -
     -
     - full_scale_typical, transistors
   * - Supply current at full scale
     - 15 uA max
     - 12.49 uA
     -
     -
     - full_scale_typical, transistors
   * - Full-scale rate at the code that the model picks
     - 98 to 102 kHz
     - 100.27 kHz at code 23
     - 100.32 kHz at code 3
     - 100.17 kHz at code 50
     - trimmed, transistors
   * - Rate at 25 mV, same code
     - 49 to 51 kHz
     - 50.17 kHz
     - 50.36 kHz
     - 49.95 kHz
     - trimmed, transistors
   * - Reversal delay at full scale
     - 100 ns max
     - 65.6 ns
     - 69.6 ns
     - 55.7 ns
     - trimmed, transistors
   * - Rate at 2.5 mV
     - 4.75 to 5.25 kHz
     - 5.02 kHz
     - 5.05 kHz
     - \-
     - low_input, transistors
   * - INL from 1 to 50 mV after trim, 16 points
     - 0.3% max
     - 0.025%
     - 0.150%
     - 0.062%
     - linearity, model
   * - Full-scale drift from -20 to 85 C after one trim
     - 0.2%
     - 0.418%
     - 0.261%
     - 0.356%
     - drift, model
   * - Model against transistors at full scale
     - 1% max
     - +0.031%
     - +0.086%
     - -0.112%
     - trimmed, model and transistors
   * - Full-scale change from 1.08 to 1.32 V at a fixed code
     - 1% max
     - \-
     - \-
     - 0.353%
     - supply_range, transistors
   * - Residual offset of each OTA, mean and 3 sigma of 30 samples
     - 200 uV max
     - 13.7 and 12.6 uV
     -
     -
     - autozero, transistors
   * - First valid pulse after a 10 us ramp
     - 200 us max
     - 22.3 us
     - 31.7 us
     - 15.2 us
     - startup, transistors
   * - Calibration done after enable, worst of three cases
     - 30 ms max
     - 27.2 ms
     - 28.1 ms
     - 26.5 ms
     - calibration, model with the logic
   * - PULSE width
     - 1.5 to 4 us
     - 2.86 us
     - 3.43 us
     - 1.88 us
     - one_shot, schematic
   * - Watchdog swap period
     - 1.2 to 4 ms
     - 2.32 ms
     - 3.38 ms
     - 1.42 ms
     - watchdog, schematic
   * - OTA phase margin in the integrator, codes 0, 32 and 63
     - 60 deg min
     - 74.1 deg
     - 73.4 deg
     - 66.9 deg
     - integrator_loop, schematic

Open items
^^^^^^^^^^

The following characteristics are not met yet, or have no figure at some corner. ``signoff/pending``
lists each with its figures.

* The slow corner's full-scale, 25 mV and tap runs stop with 'timestep too small' in the window
  comparator's keeper loop, once their counting windows start after the start-up transient (the fourth
  pulse). The table's slow figures for those rows come from the earlier, shorter windows. In the
  sign-off run with the rebuilt handover comparator, one-shot and READY the typical and fast corners
  give 100.16 and 100.07 kHz at full scale and 50.15 and 49.93 kHz at 25 mV, and the rate at 2.5 mV is
  5.02, 5.05 and 5.04 kHz at the three corners.
* Calibration at the fast corner. On the transistors the calibration tap runs 2.2% slower than the shunt
  path at 85 C, so a calibration there would leave full scale about 2% high. The model does not carry
  the cause, a leak of the shunt switches during calibration, so the calibration bench does not see it.
* Full-scale drift after one trim is 0.26 to 0.42% from -20 to 85 C against 0.2% (model). Most of it
  comes from the OTA's bandwidth, which falls with temperature. The input resistance alone drifts by
  0.26% at the fast corner, against its own 0.2% budget.
* Supply sensitivity is 0.27% at the typical corner and 0.36% at the fast corner in the sign-off run
  with the rebuilt decisions, and has no figure at the slow corner, because its 1.08 V run stops with
  'timestep too small' at 57.9 us.
* The window comparator decides in 56 to 77 ns against its 50 ns budget, and its width error over
  mismatch is 3.5 mV at 3 sigma against 0.8 mV. The converter's own rows above meet their limits with
  these blocks, but the mismatch spread is not yet covered by a whole-circuit run.
* The recovery samples at the fast corner and the model's residual delay at the fast corner (13.9 ns
  from the transistors' against 10 ns) are open.

Calibration logic
^^^^^^^^^^^^^^^^^

The logic goes through the kit's stock OpenROAD flow on sg13g2_stdcell with a 1 MHz clock and a 5%
derate (``make logic-flow``). In the sign-off run of CI it routed with no violation and had a worst
setup slack of 498.9 ns and a worst hold slack of 0.289 ns at the flow's slow corner, and 499.6 ns and
0.122 ns at its fast corner. The global density rules of the kit's DRC deck are left out of that count,
because they judge a whole die after fill. The Icarus reset test (``make logic-reset``) found no unknown
output after power-up or after any reset.

Curves
------

.. figure:: transfer_inl.png

   PULSE rate against shunt voltage after trim at each corner, and the distance of each point from the
   line through the 1 mV and 50 mV points (model, ``make plots``).

.. figure:: full_scale_temperature.png

   Full-scale rate over temperature at the code trimmed at 27 C (model at the typical corner,
   ``make plots``).

.. figure:: integrator_core_layout.png

   Layout of integrator_core, the two OTAs with their storage capacitors and the switch matrix
   (``make layout-png``).
