one-shot pulse width on both SLOPE edges

* supplies, one for the one-shot alone
VDD vdd 0 {vdd}
VOS vdd_os 0 {vdd}

XBIAS vdd 0 vdd ready ib_otaa ib_otab ib_win ib_hand ib_wd ib_os bias

* SLOPE edges 8 us apart through 1 kOhm, 5 ns edges
VSLOPE slope_src 0 PULSE(0 {vdd} 4u 5n 5n 8u 16u)
RSLOPE slope_src slope 1k
XOS vdd_os 0 ib_os slope pulse one_shot
CPULSE pulse 0 100f

.options method=gear reltol=1e-4 chgtol=3e-16
.control
save v(vdd) v(slope) v(pulse) v(xos.edge) i(vos)
tran 5n 68u 0 20n
let half = 0.5 * mean(v(vdd))

* width after a rising and after a falling SLOPE edge
meas tran rise_start when v(pulse)=$&half rise=1 td=20u
meas tran rise_end when v(pulse)=$&half fall=1 td=20u
meas tran fall_start when v(pulse)=$&half rise=1 td=28u
meas tran fall_end when v(pulse)=$&half fall=1 td=28u
let width_rise = (rise_end - rise_start) * 1e6
let width_fall = (fall_end - fall_start) * 1e6

* keep the width farther from the middle of 1.5 to 4 us
let width = width_rise
if abs(width_fall - 2.75) gt abs(width_rise - 2.75)
  let width = width_fall
end
echo "width_us = $&width"

* edge pulse on the internal node, shorter of the two edges
meas tran edge_rise_start when v(xos.edge)=$&half rise=1 td=19.9u
meas tran edge_rise_end when v(xos.edge)=$&half fall=1 td=19.9u
meas tran edge_fall_start when v(xos.edge)=$&half rise=1 td=27.9u
meas tran edge_fall_end when v(xos.edge)=$&half fall=1 td=27.9u
let edge_rise = (edge_rise_end - edge_rise_start) * 1e9
let edge_fall = (edge_fall_end - edge_fall_start) * 1e9
let edge_pulse = edge_rise
if edge_fall lt edge_rise
  let edge_pulse = edge_fall
end
echo "edge_pulse_ns = $&edge_pulse"

* count edges after which PULSE did not rise exactly once, eight edges from 4 us
let n = length(time)
let high = v(pulse) gt $&half
let starts = (high[1,n-1] - high[0,n-2]) gt 0
let later = time[1,n-1]
let missed = 0
let edge = 4e-6
repeat 8
  let window = (later ge edge) * (later lt edge + 7e-6)
  let count = floor(mean(starts * window) * (n - 1) + 0.5)
  if count ne 1
    let missed = missed + 1
  end
  let edge = edge + 8e-6
end
echo "missed_pulses = $&missed"

* one-shot supply current over the edge train
meas tran i_os avg i(vos) from=4u to=68u
let supply_ua = -i_os * 1e6
echo "supply_ua = $&supply_ua"
.endc
.end
