window and handover comparator trip points and decisions

* supplies, one per comparator for its current
VDD vdd 0 {vdd}
VWIN vdd_win 0 {vdd}
VHAND vdd_hand 0 {vdd}

* bias and taps
XBIAS vdd 0 vdd ready ib_otaa ib_otab ib_win ib_hand ib_wd ib_os bias
VVL vl 0 0.1
VVH vh 0 0.5
VVC vc 0 0.3

* integrator output and reference input through 1 kOhm, 40 mV/us ramps with slow passes at each tap
* Each 2.25 us move to a rest level after a slow pass ends 0.5 ns late. With the round times ngspice
* reached the corner at 27 us (and at 80.005 us at the cold crossing) on maximum steps, landed 0.8e-18 s
* short of it and stopped with 'timestep too small'.
VOUTSRC out_src 0 PWL(0u 0 3u 0 10.25u 0.29 15.25u 0.31 19.75u 0.49 24.75u 0.51
+ 27.0005u 0.6 28u 0.6 35.25u 0.31 40.25u 0.29 44.75u 0.11 49.75u 0.09
+ 52.0005u 0 53u 0 53.005u 0.05 56.005u 0.05 63.255u 0.34 68.255u 0.36
+ 72.755u 0.54 77.755u 0.56 80.0055u 0.65 81.005u 0.65 88.255u 0.36 93.255u 0.34
+ 97.755u 0.16 102.755u 0.14 105.0055u 0.05 106.005u 0.05 106.01u 0.46 107.51u 0.46
+ 109.51u 0.54 110.01u 0.54 110.015u 0.14 111.515u 0.14 113.515u 0.06 114.015u 0.06
+ 114.02u 0.51 115.52u 0.51 117.52u 0.59 118.02u 0.59 118.025u 0.19 119.525u 0.19
+ 121.525u 0.11 122.025u 0.11 122.03u 0 125.03u 0 125.035u 0.65 127.035u 0.65
+ 127.04u 0 130.04u 0 130.045u {vdd} 133.045u {vdd} 133.05u 0.5 135.05u 0.5
+ 135.055u {vdd} 138.055u {vdd})
ROUT out_src out 1k
VVPSRC vp_src 0 PWL(0u 0 53u 0 53.005u 0.05 106.005u 0.05 106.01u 0 114.015u 0
+ 114.02u 0.05 138.055u 0.05)
RVP vp_src vp 1k

* compensation tap, the same steps through its Thevenin resistance
VVKSRC vk_src 0 PWL(0u 0 53u 0 53.005u 0.05 106.005u 0.05 106.01u 0 114.015u 0
+ 114.02u 0.05 138.055u 0.05)
RVK vk_src vk 21k

* comparators with the gate loads of the next stages
XWIN vdd_win 0 out vk vl vh ib_win slope slope_n window_comparator
XHAND vdd_hand 0 out vp vc ib_hand hand hand_n handover_comparator
CSLOPE slope 0 30f
CSLOPEN slope_n 0 30f
CHAND hand 0 20f
CHANDN hand_n 0 20f

.options method=gear reltol=1e-4 chgtol=3e-16
.control
save v(vdd) v(out) v(vp) v(vk) v(slope) v(hand) i(vwin) i(vhand)
tran 2n 138.05u 0 4n
let ovp = v(out) - v(vp)
let ovk = v(out) - v(vk)
let half = 0.5 * mean(v(vdd))

* window trips on slow passes, 4 mV/us
meas tran t_high0 when v(slope)=$&half fall=1 td=19.75u
meas tran t_low0 when v(slope)=$&half rise=1 td=44.75u
meas tran t_high50 when v(slope)=$&half fall=1 td=72.755u
meas tran t_low50 when v(slope)=$&half rise=1 td=97.755u
meas tran trip_high0 find ovk at=$&t_high0
meas tran trip_low0 find ovk at=$&t_low0
meas tran trip_high50 find ovk at=$&t_high50
meas tran trip_low50 find ovk at=$&t_low50
let high0 = (trip_high0 - 0.5) * 1e3
let high50 = (trip_high50 - 0.5) * 1e3
let low0 = (trip_low0 - 0.1) * 1e3
let low50 = (trip_low50 - 0.1) * 1e3

* keep the larger error of each tap, with its sign
let window_high = high0
if abs(high50) gt abs(high0)
  let window_high = high50
end
let window_low = low0
if abs(low50) gt abs(low0)
  let window_low = low50
end
echo "window_high_error_mv = $&window_high"
echo "window_low_error_mv = $&window_low"

* handover trips on slow passes
meas tran t_rise0 when v(hand)=$&half rise=1 td=10.25u
meas tran t_fall0 when v(hand)=$&half fall=1 td=35.25u
meas tran t_rise50 when v(hand)=$&half rise=1 td=63.255u
meas tran t_fall50 when v(hand)=$&half fall=1 td=88.255u
meas tran trip_rise0 find ovp at=$&t_rise0
meas tran trip_fall0 find ovp at=$&t_fall0
meas tran trip_rise50 find ovp at=$&t_rise50
meas tran trip_fall50 find ovp at=$&t_fall50
let centre0 = ((trip_rise0 + trip_fall0) / 2 - 0.3) * 1e3
let centre50 = ((trip_rise50 + trip_fall50) / 2 - 0.3) * 1e3
let hysteresis0 = (trip_rise0 - trip_fall0) * 1e3
let hysteresis50 = (trip_rise50 - trip_fall50) * 1e3
let handover_error = centre0
if abs(centre50) gt abs(centre0)
  let handover_error = centre50
end
let handover_hysteresis = hysteresis0
if hysteresis50 gt hysteresis0
  let handover_hysteresis = hysteresis50
end
echo "handover_error_mv = $&handover_error"
echo "handover_hysteresis_mv = $&handover_hysteresis"

* decisions on 40 mV/us ramps, tap crossing to SLOPE at half supply
meas tran cross_high0 when ovk=0.5 rise=1 td=107.51u
meas tran slope_high0 when v(slope)=$&half fall=1 td=107.51u
meas tran cross_low0 when ovk=0.1 fall=1 td=111.515u
meas tran slope_low0 when v(slope)=$&half rise=1 td=111.515u
meas tran cross_high50 when ovk=0.5 rise=1 td=115.52u
meas tran slope_high50 when v(slope)=$&half fall=1 td=115.52u
meas tran cross_low50 when ovk=0.1 fall=1 td=119.525u
meas tran slope_low50 when v(slope)=$&half rise=1 td=119.525u
let delays = vector(4)
let delays[0] = slope_high0 - cross_high0
let delays[1] = slope_low0 - cross_low0
let delays[2] = slope_high50 - cross_high50
let delays[3] = slope_low50 - cross_low50
let decision = vecmax(delays) * 1e9
echo "decision_ns = $&decision"

* decisions with OUT held at each rail, from both states
meas tran slope_r1 find v(slope) at=124.93u
meas tran hand_r1 find v(hand) at=124.93u
meas tran slope_r2 find v(slope) at=129.94u
meas tran hand_r2 find v(hand) at=129.94u
meas tran slope_r3 find v(slope) at=132.945u
meas tran hand_r3 find v(hand) at=132.945u
meas tran slope_r4 find v(slope) at=137.955u
meas tran hand_r4 find v(hand) at=137.955u
let wrong = (slope_r1 lt half) + (hand_r1 gt half) + (slope_r2 lt half) + (hand_r2 gt half)
let wrong = wrong + (slope_r3 gt half) + (hand_r3 lt half) + (slope_r4 gt half) + (hand_r4 lt half)
echo "rail_errors = $&wrong"

* supply currents over the run
meas tran i_window avg i(vwin) from=3u to=138u
meas tran i_handover avg i(vhand) from=3u to=138u
let window_ua = -i_window * 1e6
let handover_ua = -i_handover * 1e6
echo "window_supply_ua = $&window_ua"
echo "handover_supply_ua = $&handover_ua"
.endc
.end
