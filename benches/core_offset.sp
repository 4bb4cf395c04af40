Residual offset of OTA A in the drawn core after one storage phase

* The core alone, with an ideal 5 pF integrating capacitor (the trim array's
* value at the typical code) in place of trim_array, so that the row judges
* integrator_core and nothing else.

.param tr=5n

* supply
VDD vdd 0 {vdd}

* bias sinks as in benches/autozero.sp: 100 nA times T/300 K times the tt
* value of an rppd resistor (99671 Ohm at 27 C) over its value here
VRREF rref 0 1
XRREF rref 0 0 rppd w=0.5u l=196u
BIBA iba 0 i=100n*(temper+273.15)/300.15*(-i(vrref))*99671
BIBB ibb 0 i=100n*(temper+273.15)/300.15*(-i(vrref))*99671

* shunt terminal onto VP through the reversal switch, zero input into R
VSH sh 0 0.025
RSW sh vp 1k
RIN sh s 250k
CVP vp 0 10f

* centre tap of the reference divider
VTAP tap 0 0.3
RTAP tap vc 150k
CTAP vc 0 50f

* phases through 1 kOhm: both OTAs store at the operating point, B takes
* over at 0.6 us while A stores on, and A takes the integration back at 4 us
VINTA inta0 0 pwl(0 0 4.1u 0 {4.1u+tr} {vdd})
VINTAN intan0 0 pwl(0 {vdd} 4.1u {vdd} {4.1u+tr} 0)
VNULA nula0 0 pwl(0 {vdd} 4u {vdd} {4u+tr} 0)
VNULAN nulan0 0 pwl(0 0 4u 0 {4u+tr} {vdd})
VINTB intb0 0 pwl(0 0 0.6u 0 {0.6u+tr} {vdd} 4.05u {vdd} {4.05u+tr} 0)
VINTBN intbn0 0 pwl(0 {vdd} 0.6u {vdd} {0.6u+tr} 0 4.05u 0 {4.05u+tr} {vdd})
VNULB nulb0 0 pwl(0 {vdd} 0.55u {vdd} {0.55u+tr} 0 4.15u 0 {4.15u+tr} {vdd})
VNULBN nulbn0 0 pwl(0 0 0.55u 0 {0.55u+tr} {vdd} 4.15u {vdd} {4.15u+tr} 0)
RINTA inta0 inta 1k
RINTAN intan0 inta_n 1k
RNULA nula0 nula 1k
RNULAN nulan0 nula_n 1k
RINTB intb0 intb 1k
RINTBN intbn0 intb_n 1k
RNULB nulb0 nulb 1k
RNULBN nulbn0 nulb_n 1k

* the core, its integrating capacitor and the comparator inputs on OUT
XCORE vdd 0 s vp out vc inta inta_n nula nula_n intb intb_n nulb nulb_n iba ibb integrator_core
CINT s out 5p
COUT out 0 10f

* bench switch holds OUT at the window centre until B takes over
VRST rstc 0 pwl(0 {vdd} 0.5u {vdd} {0.5u+tr} 0)
VREST rest 0 0.325
SRST rest out rstc 0 reset
.model reset sw vt={vdd/2} vh=0.05 ron=1k roff=1e15

.save v(s) v(vp)

.control
tran 2n 6u

* average V(S) - V(VP) over 1 us while A integrates zero input
let offa = -1
let sumerror = v(s)-v(vp)
meas tran offa avg sumerror from=5u to=6u
if offa = -1
  echo "a measure failed, no figures printed"
else
  let offa_uv = offa*1e6
  echo "offset_a_uv = $&offa_uv"
end
.endc
.end
