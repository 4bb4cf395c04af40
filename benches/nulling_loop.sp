Auto-zero loop gain

* supply
VDD vdd 0 {vdd}

* bias sinks that follow the constant-gm bias block, 100 nA times T/300 K times
* the tt value of an rppd resistor (99671 Ohm at 27 C) over its value here
VRREF rref 0 1
XRREF rref 0 0 rppd w=0.5u l=196u
BIBA iba 0 i=100n*(temper+273.15)/300.15*(-i(vrref))*99671
BIBB ibb 0 i=100n*(temper+273.15)/300.15*(-i(vrref))*99671
BIBW ibw 0 i=100n*(temper+273.15)/300.15*(-i(vrref))*99671

* shunt terminal onto VP through the reversal switch, zero input into R
VSH sh 0 0.025
RSW sh vp 1k
RIN sh s 250k
CVP vp 0 10f

* centre tap of the reference divider, the stimulus
VTAP tap 0 0.3 ac 1
RTAP tap vc 150k

* phases: both OTAs store
VINTA inta 0 0
VINTAN inta_n 0 {vdd}
VNULA nula 0 {vdd}
VNULAN nula_n 0 0
VINTB intb 0 0
VINTBN intb_n 0 {vdd}
VNULB nulb 0 {vdd}
VNULBN nulb_n 0 0

* typical trim code 26
VT5 t5 0 0
VT4 t4 0 {vdd}
VT3 t3 0 {vdd}
VT2 t2 0 0
VT1 t1 0 {vdd}
VT0 t0 0 0

* integrator, its capacitor and the comparator inputs; OUT rests on a bench
* resistor because neither OTA drives it
XCORE vdd 0 s vp out vc inta inta_n nula nula_n intb intb_n nulb nulb_n iba ibb integrator_core
XTRIM vdd 0 s out vp t5 t4 t3 t2 t1 t0 trim_array
COUT out 0 10f
VREST rest 0 0.325
RREST rest out 1meg

* lone OTA for the gm ratio and the nulling range, servo on its inverting input
.param auxdiff=0
XOL vdd 0 vpol inol outol apol anol ibw ota
VPOL vpol 0 0.025 ac 0
VAPOL apol 0 {0.3+auxdiff/2} ac 0
VANOL anol 0 {0.3-auxdiff/2}
EOL fbol 0 vol='v(vpol) + v(outol) - 0.3'
LOL fbol inol 1e9
COL inol 0 1
CLOL outol 0 1.6p

.control
set failed = 0

* take the loop gain of both storage loops as V(AN)/(V(AP) - V(AN)), since the
* two gates are the only way into the auxiliary pair and the tap drives AP
ac dec 20 10k 200meg
let ta = v(xcore.ana)/(v(xcore.apa)-v(xcore.ana))
let tb = v(xcore.anb)/(v(xcore.apb)-v(xcore.anb))
set pmworst = 1000
set fcworst = 1e12
foreach side a b
  let tdb = db(t$side)
  let tph = 180/pi*cph(t$side)
  let fc = -1
  let phc = 1000
  meas ac fc when tdb=0
  meas ac phc find tph when tdb=0
  if fc < 0
    set failed = 1
  end
  let pm = 180 + phc
  echo "storage loop of OTA $side: unity $&fc Hz, phase margin $&pm deg"
  if pm < $pmworst
    set pmworst = "$&pm"
  end
  if fc < $fcworst
    set fcworst = "$&fc"
  end
end
destroy all

* gm ratio from the low-frequency gains of the auxiliary and the main pair
alter vtap acmag = 0
alter vpol acmag = 1
ac dec 1 1 10
let gmain = -1
meas ac gmain find vm(outol) at=1
set gainmain = "$&gmain"
alter vpol acmag = 0
alter vapol acmag = 1
ac dec 1 1 10
let gaux = -1
meas ac gaux find vm(outol) at=1
set gainaux = "$&gaux"
destroy all

* nulling range, the main input voltage that 150 mV on the auxiliary pair balances
alterparam auxdiff = 0.15
reset
op
set rangep = "$&v(inol)"
alterparam auxdiff = -0.15
reset
op
set rangen = "$&v(inol)"
destroy all

* print the figures only when every measure succeeded
let gmain = $gainmain
let gaux = $gainaux
if gmain < 0
  set failed = 1
end
if gaux < 0
  set failed = 1
end
if $failed = 0
  let pmw = $pmworst
  let fcw = $fcworst/1e6
  let ratio = gaux/gmain
  let rp = ($rangep - 0.025)*1000
  let rn = (0.025 - $rangen)*1000
  let range = rp
  if rn < rp
    let range = rn
  end
  echo "phase_margin_deg = $&pmw"
  echo "unity_mhz = $&fcw"
  echo "gm_ratio = $&ratio"
  echo "nulling_range_mv = $&range"
else
  echo "a measure failed, no figures printed"
end
.endc
.end
