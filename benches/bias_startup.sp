bias start-up from a supply ramp
.param ramp_us=10
.param settle_window_us=100
.csparam ramp_s={ramp_us*1u}
.csparam stop_s={(ramp_us+settle_window_us)*1u}

* supply ramp and enable tied to it
VSUP vdd 0 PWL(0 0 {ramp_us*1u} {vdd})
REN vdd en 1k

XBIAS vdd 0 en ready ib1 ib2 ib3 ib4 ib5 ib6 bias

* block inputs, each a diode-connected PMOS
VMEAS ib3m ib3 0
XL1 ib1 ib1 vdd vdd sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XL2 ib2 ib2 vdd vdd sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XL3 ib3m ib3m vdd vdd sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XL4 ib4 ib4 vdd vdd sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XL5 ib5 ib5 vdd vdd sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XL6 ib6 ib6 vdd vdd sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* READY into one logic input
CREADY ready 0 5f

.options method=gear reltol=1e-4 chgtol=3e-16
.control
save v(vdd) v(ready) i(vsup) i(vmeas)
let ramp = ramp_s
let stop = stop_s
let tmax = ramp / 400
if tmax > 0.5e-6
  let tmax = 0.5e-6
end

* take longer steps on the 10 ms ramp, a third of a millivolt of supply
if ramp > 2e-3
  let tmax = ramp / 4000
end
tran $&tmax $&stop 0 $&tmax
let tail = stop - 10e-6

* final current from the last 10 us
let ib = i(vmeas)
meas tran ib_final avg ib from=$&tail to=$&stop
if ib_final < 20e-9
  echo "error: bias output at $&ib_final A, the core did not start"
  quit 1
end

* last time outside the 5% band, counted from the end of the ramp
let outside = abs(ib - ib_final) gt 0.05 * ib_final
let last_out = vecmax(outside * time)
let settle = (last_out - ramp) * 1e6
if settle < 0
  let settle = 0
end
echo "settle_us = $&settle"

* READY rise on the ramp, above 0.3 V
let ready_margin = v(ready) - 0.5 * v(vdd)
let t_low = ramp * 0.3 / v(vdd)[length(time) - 1]
meas tran t_ready when ready_margin=0 rise=1 td=$&t_low
meas tran ready_vdd find v(vdd) at=$&t_ready
echo "ready_vdd_v = $&ready_vdd"

* READY rise after the start of the ramp
let ready_rise = t_ready * 1e6
echo "ready_rise_us = $&ready_rise"

* count READY rises above 0.3 V
let high = (ready_margin gt 0) * (v(vdd) gt 0.3)
let n = length(time)
let edges = high[1,n-1] - high[0,n-2]
let rises = mean(edges gt 0) * (n - 1)
echo "ready_rises = $&rises"

* supply current at the end
meas tran supply avg i(vsup) from=$&tail to=$&stop
let supply_ua = -supply * 1e6
echo "supply_ua = $&supply_ua"
.endc
.end
