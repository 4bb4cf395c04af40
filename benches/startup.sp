start-up of the whole circuit and logic from a 10 us supply ramp
.include $ROOT/cells/fount_tally.spice
.include $ROOT/benches/shunt_model.spice

* supply ramp, EN tied to VDD, reference and clock
VDD vdd 0 pwl(0 0 10u {vdd})
REN vdd en 1k
VREF vref_s 0 0.6
RREF vref_s vref 1k
CREF vref 0 10p
VCLK clk_s 0 pulse(0 {vdd} 0.5u 5n 5n 0.495u 1u)
RCLK clk_s clk 1k
CCLK clk 0 5f

* shunt at 50 mV
VCT ctrl 0 0.05
XSH sp sn 0 ctrl shunt_model

XDUT vdd 0 sp sn vref en pulse slope ready cs t5 t4 t3 t2 t1 t0 fount_tally
CPL pulse 0 100f

* calibration logic, its bridges at the logic's own supply
aadc [slope ready en clk] [d_slope d_ready d_en d_clk] logic_in
.model logic_in adc_bridge in_low={0.4*vdd} in_high={0.6*vdd} rise_delay=1n fall_delay=1n
alogic [d_slope d_ready d_en d_clk] [d_done d_sel d_t5 d_t4 d_t3 d_t2 d_t1 d_t0] calibration_logic
.model calibration_logic d_cosim simulation="$ROOT/build/logic/calibration_cosim.so" delay=1n
adac [d_done d_sel d_t5 d_t4 d_t3 d_t2 d_t1 d_t0] [done_x sel_x t5_x t4_x t3_x t2_x t1_x t0_x] logic_out
.model logic_out dac_bridge out_low=0 out_high=1 out_undef=0.5 input_load=1f t_rise=5n t_fall=5n

* logic outputs follow the ramping supply, through their drive resistance
BSEL sel_s 0 v=v(sel_x)*v(vdd)
BT5 t5_s 0 v=v(t5_x)*v(vdd)
BT4 t4_s 0 v=v(t4_x)*v(vdd)
BT3 t3_s 0 v=v(t3_x)*v(vdd)
BT2 t2_s 0 v=v(t2_x)*v(vdd)
BT1 t1_s 0 v=v(t1_x)*v(vdd)
BT0 t0_s 0 v=v(t0_x)*v(vdd)
RSEL sel_s cs 1k
RT5 t5_s t5 1k
RT4 t4_s t4 1k
RT3 t3_s t3 1k
RT2 t2_s t2 1k
RT1 t1_s t1 1k
RT0 t0_s t0 1k

.options method=gear reltol=1e-4 chgtol=3e-16
* Limit the step to 20 ns, since 100 ns steps across a comparator edge stopped runs with
* "timestep too small" at random edges. The run ends before the logic's 256 us wait does, so the
* code in force is the logic's reset code throughout; logic_release shows the wait's end.
.tran 100n 100u 0 20n
.control
save v(pulse) v(ready) v(cs) v(vdd)
run

* supply milestone
meas tran tready when v(ready)=0.6 rise=1
let ready_us = tready*1e6
echo "ready_us = $&ready_us"

* waveforms for the first-valid-pulse measurement
wrdata pulse.txt v(pulse)
wrdata cal_sel.txt v(cs)

* time points and CPU time of the run, for the CI budget
rusage all
.endc
.end
