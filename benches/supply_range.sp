full-scale rate at both ends of the supply range
.include $ROOT/cells/fount_tally.spice
.include $ROOT/benches/shunt_model.spice

* supply at the parameter vsup, reference and enable
.param vsup=1.08
VDD vdd 0 pwl(0 0 10u {vsup})
VREF vref_s 0 0.6
RREF vref_s vref 1k
CREF vref 0 10p
REN vdd en 1k

* shunt at 50 mV
VCT ctrl 0 0.05
XSH sp sn 0 ctrl shunt_model

* fixed code 21 (010101); logic levels follow the supply
BT4 t4s 0 v=v(vdd)
BT2 t2s 0 v=v(vdd)
BT0 t0s 0 v=v(vdd)
RT5 0 t5 1k
RT4 t4s t4 1k
RT3 0 t3 1k
RT2 t2s t2 1k
RT1 0 t1 1k
RT0 t0s t0 1k
RCS 0 cs 1k

XDUT vdd 0 sp sn vref en pulse slope ready cs t5 t4 t3 t2 t1 t0 fount_tally
CPL pulse 0 100f

.options method=gear reltol=1e-4 chgtol=3e-16
* Limit the step to 20 ns, since 100 ns steps across a comparator edge stopped runs with
* "timestep too small" at random edges. The fixed code runs near 84 kHz at the slow corner, so the
* eighth pulse comes by about 95 us.
.tran 100n 135u 0 20n
.control
save v(pulse)

* run at 1.08 V
run
meas tran ta when v(pulse)=0.6 rise=4
meas tran tm when v(pulse)=0.6 rise=6
meas tran tb when v(pulse)=0.6 rise=8
let period_low = (tb-ta)/4
let halves_low = 100*((tm-ta)/(tb-tm) - 1)
set low = "$&period_low"
set low_halves = "$&halves_low"

* run at 1.32 V
alterparam vsup=1.32
reset
run
meas tran tc when v(pulse)=0.6 rise=4
meas tran tn when v(pulse)=0.6 rise=6
meas tran td when v(pulse)=0.6 rise=8
let period_high = (td-tc)/4
let halves_high = 100*((tn-tc)/(td-tn) - 1)

let change = abs(100*($low/period_high - 1))
let rate_low = 1e-3/$low
let rate_high = 1e-3/period_high
echo "low_supply_khz = $&rate_low"
echo "high_supply_khz = $&rate_high"
echo "change_pct = $&change"

* second half of each window against its first, whole periods each, the larger change
let halves_low = $low_halves
echo "low_supply_halves_pct = $&halves_low"
echo "high_supply_halves_pct = $&halves_high"
let settled = halves_low
if abs(halves_high) gt abs(halves_low)
  let settled = halves_high
end
echo "settled_pct = $&settled"

* time points and CPU time of the run, for the CI budget
rusage all
.endc
.end
