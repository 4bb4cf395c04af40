handover comparator trips over mismatch

* supplies, one for the comparator's current
VDD vdd 0 {vdd}
VHAND vdd_hand 0 {vdd}

* bias and tap
XBIAS vdd 0 vdd ready ib_otaa ib_otab ib_win ib_hand ib_wd ib_os bias
VVC vc 0 0.3

* OUT - VP passes at 10 mV/us, 50 mV either side of the tap, wide enough for the offset of a
* mismatch sample; VP sits at 0 for the first pair of trips and at 50 mV for the second
VOUTSRC out_src 0 PWL(0u 0.25 2u 0.25 7u 0.3 12u 0.35 17u 0.3 22u 0.25 22.5u 0.3 27.5u 0.35
+ 32.5u 0.4 37.5u 0.35 42.5u 0.3)
ROUT out_src out 1k
VVPSRC vp_src 0 PWL(0u 0 22u 0 22.2u 0.05 42.5u 0.05)
RVP vp_src vp 1k

* comparator with the gate loads of the next stages
XHAND vdd_hand 0 out vp vc ib_hand hand hand_n handover_comparator
CHAND hand 0 20f
CHANDN hand_n 0 20f

.options method=gear reltol=1e-4 chgtol=3e-16
.control
save v(vdd) v(out) v(vp) v(hand) i(vhand)
tran 2n 42.5u 0 4n
let ovp = v(out) - v(vp)
let half = 0.5 * mean(v(vdd))

* trips of OUT - VP at each VP
meas tran t_rise0 when v(hand)=$&half rise=1 td=2u
meas tran t_fall0 when v(hand)=$&half fall=1 td=12u
meas tran t_rise50 when v(hand)=$&half rise=1 td=22.5u
meas tran t_fall50 when v(hand)=$&half fall=1 td=32.5u
meas tran trip_rise0 find ovp at=$&t_rise0
meas tran trip_fall0 find ovp at=$&t_fall0
meas tran trip_rise50 find ovp at=$&t_rise50
meas tran trip_fall50 find ovp at=$&t_fall50

* keep the larger centre error and the larger hysteresis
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

* supply current over the passes
meas tran i_handover avg i(vhand) from=2u to=42.5u
let handover_ua = -i_handover * 1e6
echo "handover_supply_ua = $&handover_ua"
.endc
.end
