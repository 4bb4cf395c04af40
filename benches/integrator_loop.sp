Integrator loop gain

* A 10 GOhm shunt on every node gives the storage nodes of the integrating OTA,
* which float in hold, a DC value, so the operating point converges.
.options rshunt=1e10

.param code=0 centre=0.3
.param vshunt=0.025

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
VSH sh 0 {vshunt}
RSW sh vp 1k
RIN sh s 250k
CVP vp 0 10f

* centre tap of the reference divider
VTAP tap 0 0.3
RTAP tap vc 150k

* phases: A integrates, B stores
VINTA inta 0 {vdd}
VINTAN inta_n 0 0
VNULA nula 0 0
VNULAN nula_n 0 {vdd}
VINTB intb 0 0
VINTBN intb_n 0 {vdd}
VNULB nulb 0 {vdd}
VNULBN nulb_n 0 0

* trim code
VT5 t5 0 {vdd*(floor(code/32)-2*floor(code/64))}
VT4 t4 0 {vdd*(floor(code/16)-2*floor(code/32))}
VT3 t3 0 {vdd*(floor(code/8)-2*floor(code/16))}
VT2 t2 0 {vdd*(floor(code/4)-2*floor(code/8))}
VT1 t1 0 {vdd*(floor(code/2)-2*floor(code/4))}
VT0 t0 0 {vdd*(code-2*floor(code/2))}

* integrator with its capacitor and the comparator inputs on OUT
XCORE vdd 0 sx vp out vc inta inta_n nula nula_n intb intb_n nulb nulb_n iba ibb integrator_core
XTRIM vdd 0 s out vp t5 t4 t3 t2 t1 t0 trim_array
COUT out 0 10f
CS s 0 6f

* loop break at S, voltage and current injection (Tian) keep the operating
* point and the loading on both sides
VI sx s dc 0 ac 0
II 0 sx dc 0 ac 0

* servo below 1 Hz holds OUT for the operating point, since the integrator
* has no DC feedback of its own
ELP lpin 0 out vp 1
RLP lpin lp 1e9
CLP lp 0 1
BSRV 0 s i=1e-6*(v(lp)-centre)

* open-loop gain of a lone OTA, same servo idea on its inverting input
.param level=0.3
XOL vdd 0 vpol inol outol apol anol ibw ota
VPOL vpol 0 {vshunt} ac 1
VAPOL apol 0 0.3
VANOL anol 0 0.3
EOL fbol 0 vol='v(vpol) + v(outol) - level'
LOL fbol inol 1e9
COL inol 0 1
CLOL outol 0 1.6p

.control
set pmworst = 1000
set fcworst = 1e12
set gmworst = 1000
set failed = 0

* sweep the trim codes and the output level across the window
foreach c 0 32 63
  foreach o 0.1 0.3 0.5
    alterparam code = $c
    alterparam centre = $o
    reset
    alter vi acmag = 1
    alter ii acmag = 0
    ac dec 20 100k 200meg
    alter vi acmag = 0
    alter ii acmag = 1
    ac dec 20 100k 200meg
    let vx1 = ac1.v(sx)
    let ix1 = ac1.vi#branch
    let t = -1/(1-1/(2*(ix1*v(sx)-vx1*vi#branch)+vx1+vi#branch))
    let tdb = db(t)
    let tph = 180/pi*cph(t)

    * measure, with sentinels that a failed measure leaves in place
    let fc = -1
    let phc = 1000
    let f180 = -1
    let g180 = 1000
    meas ac fc when tdb=0
    meas ac phc find tph when tdb=0
    meas ac f180 when tph=-180
    if f180 > 0
      meas ac g180 find tdb at=f180
    end
    if fc < 0
      set failed = 1
    end
    let pm = 180 + phc
    let gmargin = -g180
    echo "code $c, OUT - VP = $o V: unity $&fc Hz, phase margin $&pm deg, gain margin $&gmargin dB"
    if pm < $pmworst
      set pmworst = "$&pm"
    end
    if fc < $fcworst
      set fcworst = "$&fc"
    end
    if gmargin < $gmworst
      set gmworst = "$&gmargin"
    end
    destroy all
  end
end

* open-loop gain at the window edges and the centre
foreach o 0.1 0.3 0.6
  alterparam level = $o
  reset
  ac dec 10 1 10
  let a0 = -1000
  meas ac a0 find vdb(outol) at=1
  if a0 < -999
    set failed = 1
  end
  echo "open-loop gain at OUT = $o V: $&a0 dB"
  set gain_$o = "$&a0"
  destroy all
end

* print the figures only when every measure succeeded
if $failed = 0
  let pmw = $pmworst
  let fcw = $fcworst/1e6
  let gmw = $gmworst
  let glow = $gain_0.1
  let gmid = $gain_0.3
  let ghigh = $gain_0.6
  echo "phase_margin_deg = $&pmw"
  echo "unity_mhz = $&fcw"
  echo "gain_margin_db = $&gmw"
  echo "gain_db = $&gmid"
  echo "gain_low_db = $&glow"
  echo "gain_high_db = $&ghigh"
else
  echo "a measure failed, no figures printed"
end
.endc
.end
