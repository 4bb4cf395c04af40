Auto-zero residual offset

.param tr=5n

* supply, the core on its own source for its current
VDD vdd 0 {vdd}
VDDC vddc 0 {vdd}

* bias sinks that follow the constant-gm bias block, 100 nA times T/300 K times
* the tt value of an rppd resistor (99671 Ohm at 27 C) over its value here
VRREF rref 0 1
XRREF rref 0 0 rppd w=0.5u l=196u
BIBA iba 0 i=100n*(temper+273.15)/300.15*(-i(vrref))*99671
BIBB ibb 0 i=100n*(temper+273.15)/300.15*(-i(vrref))*99671
BIBR ibr 0 i=100n*(temper+273.15)/300.15*(-i(vrref))*99671

* shunt terminal onto VP through the reversal switch, zero input into R
VSH sh 0 0.025
RSW sh vp 1k
RIN sh s 250k
CVP vp 0 10f

* centre tap of the reference divider with the comparator input on it
VTAP tap 0 0.3
RTAP tap vc 150k
CTAP vc 0 50f

* phases through 1 kOhm; both OTAs store at the operating point, B takes over
* at 0.6 us, and the handovers at 4, 8 and 12 us let each OTA store once from
* its integrating state before it integrates again
VINTA inta0 0 pwl(0 0 4.1u 0 {4.1u+tr} {vdd} 8.05u {vdd} {8.05u+tr} 0 12.1u 0 {12.1u+tr} {vdd})
VINTAN intan0 0 pwl(0 {vdd} 4.1u {vdd} {4.1u+tr} 0 8.05u 0 {8.05u+tr} {vdd} 12.1u {vdd} {12.1u+tr} 0)
VNULA nula0 0 pwl(0 {vdd} 4u {vdd} {4u+tr} 0 8.15u 0 {8.15u+tr} {vdd} 12u {vdd} {12u+tr} 0)
VNULAN nulan0 0 pwl(0 0 4u 0 {4u+tr} {vdd} 8.15u {vdd} {8.15u+tr} 0 12u 0 {12u+tr} {vdd})
VINTB intb0 0 pwl(0 0 0.6u 0 {0.6u+tr} {vdd} 4.05u {vdd} {4.05u+tr} 0 8.1u 0 {8.1u+tr} {vdd} 12.05u {vdd} {12.05u+tr} 0)
VINTBN intbn0 0 pwl(0 {vdd} 0.6u {vdd} {0.6u+tr} 0 4.05u 0 {4.05u+tr} {vdd} 8.1u {vdd} {8.1u+tr} 0 12.05u 0 {12.05u+tr} {vdd})
VNULB nulb0 0 pwl(0 {vdd} 0.55u {vdd} {0.55u+tr} 0 4.15u 0 {4.15u+tr} {vdd} 8u {vdd} {8u+tr} 0 12.15u 0 {12.15u+tr} {vdd})
VNULBN nulbn0 0 pwl(0 0 0.55u 0 {0.55u+tr} {vdd} 4.15u {vdd} {4.15u+tr} 0 8u 0 {8u+tr} {vdd} 12.15u {vdd} {12.15u+tr} 0)
RINTA inta0 inta 1k
RINTAN intan0 inta_n 1k
RNULA nula0 nula 1k
RNULAN nulan0 nula_n 1k
RINTB intb0 intb 1k
RINTBN intbn0 intb_n 1k
RNULB nulb0 nulb 1k
RNULBN nulbn0 nulb_n 1k

* typical trim code 26
VT5 t5 0 0
VT4 t4 0 {vdd}
VT3 t3 0 {vdd}
VT2 t2 0 0
VT1 t1 0 {vdd}
VT0 t0 0 0

* integrator, its capacitor and the comparator inputs on OUT
XCORE vddc 0 s vp out vc inta inta_n nula nula_n intb intb_n nulb nulb_n iba ibb integrator_core
XTRIM vdd 0 s out vp t5 t4 t3 t2 t1 t0 trim_array
COUT out 0 10f

* bench switch holds OUT at the window centre until B takes over
VRST rstc 0 pwl(0 {vdd} 0.5u {vdd} {0.5u+tr} 0)
VREST rest 0 0.325
SRST rest out rstc 0 reset
.model reset sw vt={vdd/2} vh=0.05 ron=1k roff=1e15

* lone OTA with shorted auxiliary inputs shows the offset before nulling
XRAW vdd 0 vpr inr outr apr apr ibr ota
VPR vpr 0 0.025
VAPR apr 0 0.3
ERAW fbr 0 vol='v(vpr) + v(outr) - 0.3'
LRAW fbr inr 1e9
CRAW inr 0 1
CLR outr 0 1.6p

.options method=gear reltol=1e-5
.save v(s) v(vp) v(vc) v(xcore.oa) v(xcore.ob) v(inr) v(vpr) i(vddc)

.control
tran 2n 14u
set failed = 0

* average V(S) - V(VP) over 1 us while each OTA integrates zero input after
* its storage phase
let offa = -1
let offb = -1
let sumerror = v(s)-v(vp)
meas tran offb avg sumerror from=9u to=10u
meas tran offa avg sumerror from=13u to=14u

* parked outputs at the end of each storage phase
let parkb = -1
let parka = -1
let tapb = -1
let tapa = -1
meas tran parkb find v(xcore.ob) at=7.95u
meas tran tapb find v(vc) at=7.95u
meas tran parka find v(xcore.oa) at=11.95u
meas tran tapa find v(vc) at=11.95u

* supply current of the core between handovers
let icore = 1
meas tran icore avg i(vddc) from=9u to=10u

* raw offset of the lone OTA
let raw = -1
let rawref = -1
meas tran raw find v(inr) at=1u
meas tran rawref find v(vpr) at=1u

if offa = -1
  set failed = 1
end
if offb = -1
  set failed = 1
end
if parka = -1
  set failed = 1
end
if parkb = -1
  set failed = 1
end
if tapa = -1
  set failed = 1
end
if tapb = -1
  set failed = 1
end
if rawref = -1
  set failed = 1
end
if icore = 1
  set failed = 1
end
if raw = -1
  set failed = 1
end
if $failed = 0
  let offa_uv = offa*1e6
  let offb_uv = offb*1e6
  let parka_mv = (parka-tapa)*1000
  let parkb_mv = (parkb-tapb)*1000
  let core_ua = -icore*1e6
  let raw_uv = (raw-rawref)*1e6
  echo "offset_a_uv = $&offa_uv"
  echo "offset_b_uv = $&offb_uv"
  echo "park_a_mv = $&parka_mv"
  echo "park_b_mv = $&parkb_mv"
  echo "core_supply_ua = $&core_ua"
  echo "raw_offset_uv = $&raw_uv"
else
  echo "a measure failed, no figures printed"
end
.endc
.end
