Calibration logic full search against a trim-dependent rate

.param vdd=1.2

* Rate law of the converter on the calibration tap
* The edge rate scales as 1/C with C = 3.8 pF plus 46 fF a code step, and
* rate_scale puts 250.3 counts in a window at code 26 (252.6 at 25, 248.0 at 27).
.param rate_scale=490.0e3
.param window=2552u

* Clock, enable and ready
vclk clk 0 pulse(0 {vdd} 0.5u 5n 5n 0.495u 1u)
ven en 0 {vdd}
vready ready 0 {vdd}

* Bridge into the logic
aadc [ready en clk] [d_ready d_en d_clk] logic_in
.model logic_in adc_bridge in_low={0.4*vdd} in_high={0.6*vdd} rise_delay=1n fall_delay=1n

* Calibration logic
alogic [d_slope d_ready d_en d_clk] [d_done d_sel d_trim5 d_trim4 d_trim3 d_trim2 d_trim1 d_trim0] calibration_logic
.model calibration_logic d_cosim simulation="build/logic/calibration_cosim.so" delay=1n

* Bridge out of the logic
adac [d_done d_sel d_trim5 d_trim4 d_trim3 d_trim2 d_trim1 d_trim0] [cal_done cal_sel trim5 trim4 trim3 trim2 trim1 trim0] logic_out
.model logic_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=5n t_fall=5n

* Convert the code to a square-wave frequency in kHz
bcode code 0 v = 32*u(v(trim5)-0.6) + 16*u(v(trim4)-0.6) + 8*u(v(trim3)-0.6) + 4*u(v(trim2)-0.6) + 2*u(v(trim1)-0.6) + u(v(trim0)-0.6)
bfrequency frequency 0 v = 0.5e-3 * {rate_scale} / (3.8 + 0.046*v(code))

* Make slope, one edge per half period
* The table starts at 1 Hz because d_osc rejects a zero frequency, which it
* reads once before the operating point. The error is below 1e-4 counts.
aslope frequency d_slope slope_oscillator
.model slope_oscillator d_osc cntl_array=[0 100] freq_array=[1 100e3] duty_cycle=0.5 init_phase=0 rise_delay=1n fall_delay=1n

.control
set num_threads=1
save cal_done cal_sel code
tran 1u 20m

* Time the tap and the end of the search
meas tran cal_sel_rise when v(cal_sel)=0.6 rise=1
meas tran cal_done_rise when v(cal_done)=0.6 rise=1
let cal_sel_rise_us = cal_sel_rise * 1e6
let done_ms = cal_done_rise * 1e3

* Read the outputs at the end
let last = length(time) - 1
let trim_code = code[last]
let cal_sel_end = cal_sel[last] gt 0.6

echo "cal_sel_rise_us = $&cal_sel_rise_us"
echo "done_ms = $&done_ms"
echo "trim_code = $&trim_code"
echo "cal_sel_end = $&cal_sel_end"
.endc
.end
