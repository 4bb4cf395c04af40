full-scale conversion at the typical trim code
.include $ROOT/cells/fount_tally.spice
.include $ROOT/benches/shunt_model.spice

* supply, reference and enable
VDD vdd 0 pwl(0 0 10u {vdd})
VREF vref_s 0 0.6
RREF vref_s vref 1k
CREF vref 0 10p
REN vdd en 1k

* shunt at 50 mV
VCT ctrl 0 0.05
XSH sp sn 0 ctrl shunt_model

* typical code 23 (010111) from logic-level drivers, near the code that the trimmed bench finds at tt
VT5 t5s 0 0
VT4 t4s 0 pwl(0 0 10u {vdd})
VT3 t3s 0 0
VT2 t2s 0 pwl(0 0 10u {vdd})
VT1 t1s 0 pwl(0 0 10u {vdd})
VT0 t0s 0 pwl(0 0 10u {vdd})
VCS css 0 0
RT5 t5s t5 1k
RT4 t4s t4 1k
RT3 t3s t3 1k
RT2 t2s t2 1k
RT1 t1s t1 1k
RT0 t0s t0 1k
RCS css cs 1k

XDUT vdd 0 sp sn vref en pulse slope ready cs t5 t4 t3 t2 t1 t0 fount_tally

* fuel-gauge input load
CPL pulse 0 100f

.options method=gear reltol=1e-4 chgtol=3e-16
* Limit the step to 20 ns, since 100 ns steps across a comparator edge stopped runs with
* "timestep too small" at random edges.
* The eighth pulse comes at about 82 us.
.tran 100n 115u 0 20n
.control
save v(pulse) i(VDD)
run
meas tran t1 when v(pulse)=0.6 rise=4
meas tran t2 when v(pulse)=0.6 rise=8
meas tran w1 trig v(pulse) val=0.6 rise=4 targ v(pulse) val=0.6 fall=4
let rate = 4/(t2-t1)/1000
echo "pulse_khz = $&rate"
meas tran iavg avg i(VDD) from=$&t1 to=$&t2
let isup = -iavg*1e6
echo "supply_ua = $&isup"
let width = w1*1e6
echo "pulse_width_us = $&width"

* time points and CPU time of the run, for the CI budget
rusage all
.endc
.end
