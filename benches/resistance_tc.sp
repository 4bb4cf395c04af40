input resistance over temperature
XIS vdd 0 sp sn t50 cal ph1 ph1n ph2 ph2n s vp vk input_switch
XDIV vref 0 t50 t100 t300 t500 reference_divider

* shunt path in phase 1, summing node held at ground
VDD vdd 0 {vdd}
VREF vref 0 0.6
VSP sp 0 0.05
VSN sn 0 0
VS s 0 0
VPH1 ph1 0 {vdd}
VPH1N ph1n 0 0
VPH2 ph2 0 0
VPH2N ph2n 0 {vdd}
VCAL cal 0 0

.control
* measure R at the three temperatures
option temp=27
op
let i27 = i(VS)
set r27 = "$&i27"
option temp=-20
op
let icold = i(VS)
set rcold = "$&icold"
option temp=85
op
let ihot = i(VS)
set rhot = "$&ihot"
let dcold = 100*($r27/$rcold - 1)
let dhot = 100*($r27/$rhot - 1)
let span = abs(100*($rcold/$rhot - 1))
let r_kohm = 0.05/$r27/1000
echo "r27_kohm = $&r_kohm"
echo "cold_change_pct = $&dcold"
echo "hot_change_pct = $&dhot"
echo "drift_pct = $&span"
.endc
.end
