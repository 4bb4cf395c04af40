fount-tally datasheet
=====================

fount-tally measures the current in a low-side shunt and turns it into pulses that your fuel gauge counts.
It integrates the shunt voltage on an auto-zeroed integrator and gives one pulse on PULSE for every
half period of the integrator's triangle, at 2 kHz per mV of shunt voltage (100 kHz at 50 mV). Each
pulse therefore stands for a fixed charge through the shunt. The IP runs from the always-on 1.2 V rail on
IHP SG13G2, draws about 12.4 uA at full scale, and trims its own scale against your 0.6 V reference after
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
     - One pulse of about 2.4 us for each half period of the triangle
   * - CAL_DONE
     - output
     - High once the trim code is set

Power-up and enable
-------------------

You can tie EN to VDD. The logic stays in reset until EN is high and the bias has raised READY, which
happens once its current has started and VDD is above about 1.0 V, and the reset is released
synchronously to CLK. The search then starts after 256 us. If you pull EN low, the bias turns off, the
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
