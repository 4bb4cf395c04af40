recovery from zero and reversed input
.include $ROOT/cells/fount_tally.spice
.include $ROOT/benches/shunt_model.spice

* supply, reference and enable
VDD vdd 0 pwl(0 0 10u {vdd})
VREF vref_s 0 0.6
RREF vref_s vref 1k
CREF vref 0 10p
REN vdd en 1k

* shunt: zero, then charging current (reversed), then 2.5 mV from 6 ms
VCT ctrl 0 pwl(0 0 3m 0 3.01m -5m 6m -5m 6.01m 2.5m)
XSH sp sn 0 ctrl shunt_model

* code 53 (110101), near the fast corner's trim, from logic-level drivers
VTH th 0 pwl(0 0 10u {vdd})
RT5 th t5 1k
RT4 th t4 1k
RT3 0 t3 1k
RT2 th t2 1k
RT1 0 t1 1k
RT0 th t0 1k
RCS 0 cs 1k

XDUT vdd 0 sp sn vref en pulse slope ready cs t5 t4 t3 t2 t1 t0 fount_tally
CPL pulse 0 100f

.options method=gear reltol=1e-4 chgtol=3e-16
* Limit the step to 200 ns, since 1 us steps across a comparator edge stopped the run with
* "timestep too small".
.tran 1u 7.2m 0 200n
.control
save v(pulse) v(xdut.swap)

* Stop after 80,000 time points. A run that parks and recovers takes about 50,000 (36,000 of them
* from the step limit), and one that keeps handing over near the centre while parked takes 110,000
* to over 300,000; it then gives no figures and fails.
stop after 80000
run

* swaps seen while parked
meas tran tswap1 when v(xdut.swap)=0.6 cross=1 from=0.5m to=6m
meas tran tswap2 when v(xdut.swap)=0.6 cross=2 from=0.5m to=6m
let swap_gap_us = (tswap2 - tswap1)*1e6
echo "swap_gap_us = $&swap_gap_us"

* first pulse after the load returns, then two whole periods
meas tran tp1 when v(pulse)=0.6 rise=1 from=6.01m
meas tran tp2 when v(pulse)=0.6 rise=2 from=6.01m
meas tran tp3 when v(pulse)=0.6 rise=3 from=6.01m
let resume = (tp1 - 6.01e-3)*1e6
let rate = 2/(tp3 - tp1)/1000
echo "resume_us = $&resume"
echo "pulse_khz = $&rate"

* time points and CPU time of the run, for the CI budget
rusage all
.endc
.end
