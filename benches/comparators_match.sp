window comparator width at 50 mV against zero input

* supply and bias
VDD vdd 0 {vdd}
VWIN vdd_win 0 {vdd}
XBIAS vdd 0 vdd ready ib_otaa ib_otab ib_win ib_hand ib_wd ib_os bias
VVL vl 0 0.1
VVH vh 0 0.5

* OUT - VK passes at 10 mV/us, 40 mV either side of each tap, wide enough for the offset of a
* mismatch sample; VK sits at 0 for the first pair of trips, then at (1 - k) 50 mV for the VH trip
* and k 50 mV for the VL trip, as at full scale (k = 0.09)
VOUTSRC out_src 0 PWL(0u 0.05 2u 0.05 2.5u 0.46 10.5u 0.54 11u 0.14 19u 0.06
+ 19.5u 0.5055 27.5u 0.5855 28u 0.1445 36u 0.0645)
ROUT out_src out 1k
VVKSRC vk_src 0 PWL(0u 0 19u 0 19.2u 0.0455 27.5u 0.0455 27.7u 0.0045 36u 0.0045)
RVK vk_src vk 21k

* comparator with the gate loads of the next stages
XWIN vdd_win 0 out vk vl vh ib_win slope slope_n window_comparator
CSLOPE slope 0 30f
CSLOPEN slope_n 0 30f

.options method=gear reltol=1e-4 chgtol=3e-16
.control
save v(vdd) v(out) v(vk) v(slope) i(vwin)
tran 2n 36u 0 4n
let ovk = v(out) - v(vk)
let half = 0.5 * mean(v(vdd))

* trips of OUT - VK at each tap
meas tran t_high0 when v(slope)=$&half fall=1 td=2.5u
meas tran t_low0 when v(slope)=$&half rise=1 td=11u
meas tran t_high50 when v(slope)=$&half fall=1 td=19.5u
meas tran t_low50 when v(slope)=$&half rise=1 td=28u
meas tran trip_high0 find ovk at=$&t_high0
meas tran trip_low0 find ovk at=$&t_low0
meas tran trip_high50 find ovk at=$&t_high50
meas tran trip_low50 find ovk at=$&t_low50

* width error at 50 mV against zero input
let width0 = (trip_high0 - trip_low0) * 1e3
let width50 = (trip_high50 - trip_low50) * 1e3
let width_error = width50 - width0
echo "width_zero_mv = $&width0"
echo "width_error_mv = $&width_error"

* supply current over the passes
meas tran i_window avg i(vwin) from=2u to=36u
let window_ua = -i_window * 1e6
echo "window_supply_ua = $&window_ua"
.endc
.end
