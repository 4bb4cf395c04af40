watchdog period and repeated SWAP toggles

* supplies, one for the watchdog alone
VDD vdd 0 {vdd}
VWD vdd_wd 0 {vdd}

* bias, the other outputs loaded as the blocks load them
XBIAS vdd 0 vdd ready ib_otaa ib_otab ib_win ib_hand ib_wd ib_os bias
XL1 ib_otaa ib_otaa vdd vdd sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XL2 ib_otab ib_otab vdd vdd sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XL3 ib_win ib_win vdd vdd sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XL4 ib_hand ib_hand vdd vdd sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XL5 ib_os ib_os vdd vdd sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* HAND edges 0.8 ms apart, below the shortest period, then HAND stands still from 1.65 ms
VHAND hand_src 0 PWL(0 0 50u 0 50.005u {vdd} 850u {vdd} 850.005u 0 1650u 0 1650.005u {vdd})
RHAND hand_src hand 1k
XWD vdd_wd 0 ib_wd hand swap watchdog
CSWAP swap 0 5f

* Start both timers empty with A running, since the two timers have no steady state for the operating point.
.ic v(xwd.rampa)=0 v(xwd.rampb)=0 v(xwd.q)=0 v(xwd.qb)={vdd}

.options method=gear reltol=1e-4 chgtol=3e-16
.control
save v(vdd) v(hand) v(swap) i(vwd)
tran 100n 8.15m 0 500n
let half = 0.5 * v(vdd)[length(time) - 1]
let last_edge = 1.65e-3

* SWAP edges, counted as crossings of half supply
let n = length(time)
let high = v(swap) gt $&half
let flips = abs(high[1,n-1] - high[0,n-2])
let later = time[1,n-1]
let early = floor(mean(flips * (later lt last_edge) * (later gt 10e-6)) * (n - 1) + 0.5)
echo "early_toggles = $&early"

* first toggle after the last HAND edge
meas tran first_toggle when v(swap)=$&half cross=1 td=$&last_edge
let period = (first_toggle - last_edge) * 1e3
echo "period_ms = $&period"

* toggles over the 6.5 ms after the last HAND edge
let count = floor(mean(flips * (later gt last_edge)) * (n - 1) + 0.5)
echo "toggle_count = $&count"

* watchdog supply current while HAND stands still
meas tran i_wd avg i(vwd) from=2m to=8m
let supply_ua = -i_wd * 1e6
echo "supply_ua = $&supply_ua"
.endc
.end
