Calibration logic co-simulation smoke test

.param vdd=1.2

* Clock, enable and ready
vclk clk 0 pulse(0 {vdd} 0.5u 5n 5n 0.495u 1u)
ven en 0 {vdd}
vready ready 0 {vdd}

* Slope at 100 kHz edges
vslope slope 0 pulse(0 {vdd} 3u 5n 5n 9.995u 20u)

* Bridge into the logic
aadc [slope ready en clk] [d_slope d_ready d_en d_clk] logic_in
.model logic_in adc_bridge in_low={0.4*vdd} in_high={0.6*vdd} rise_delay=1n fall_delay=1n

* Calibration logic
alogic [d_slope d_ready d_en d_clk] [d_done d_sel d_trim5 d_trim4 d_trim3 d_trim2 d_trim1 d_trim0] calibration_logic
.model calibration_logic d_cosim simulation="build/logic/calibration_cosim.so" delay=1n

* Bridge out of the logic
adac [d_done d_sel d_trim5 d_trim4 d_trim3 d_trim2 d_trim1 d_trim0] [cal_done cal_sel trim5 trim4 trim3 trim2 trim1 trim0] logic_out
.model logic_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=5n t_fall=5n

.control
set num_threads=1
save cal_done cal_sel trim5 trim4 trim3 trim2 trim1 trim0
tran 0.1u 400u

* Time the tap
meas tran cal_sel_rise when v(cal_sel)=0.6 rise=1
let cal_sel_rise_us = cal_sel_rise * 1e6

* Read the outputs at the end
let last = length(time) - 1
let trim_code = 32*(trim5[last] gt 0.6) + 16*(trim4[last] gt 0.6) + 8*(trim3[last] gt 0.6) + 4*(trim2[last] gt 0.6) + 2*(trim1[last] gt 0.6) + (trim0[last] gt 0.6)
let cal_sel_end = cal_sel[last] gt 0.6
let cal_done_end = cal_done[last] gt 0.6

echo "cal_sel_rise_us = $&cal_sel_rise_us"
echo "trim_code = $&trim_code"
echo "cal_sel_end = $&cal_sel_end"
echo "cal_done_end = $&cal_done_end"
.endc
.end
