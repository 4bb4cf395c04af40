release of the calibration logic by READY after a 10 us supply ramp

* supply ramp, EN tied to VDD, clock
VDD vdd 0 pwl(0 0 10u {vdd})
REN vdd en 1k
VCLK clk_s 0 pulse(0 {vdd} 0.5u 5n 5n 0.495u 1u)
RCLK clk_s clk 1k
CCLK clk 0 5f

* bias with each block input as a diode-connected PMOS
XBIAS vdd 0 en ready ib1 ib2 ib3 ib4 ib5 ib6 bias
XL1 ib1 ib1 vdd vdd sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XL2 ib2 ib2 vdd vdd sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XL3 ib3 ib3 vdd vdd sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XL4 ib4 ib4 vdd vdd sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XL5 ib5 ib5 vdd vdd sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XL6 ib6 ib6 vdd vdd sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
CREADY ready 0 5f

* SLOPE held low, as before the converter's first pulse
RSLOPE slope 0 1k

* calibration logic, its bridges at the logic's own supply
aadc [slope ready en clk] [d_slope d_ready d_en d_clk] logic_in
.model logic_in adc_bridge in_low={0.4*vdd} in_high={0.6*vdd} rise_delay=1n fall_delay=1n
alogic [d_slope d_ready d_en d_clk] [d_done d_sel d_t5 d_t4 d_t3 d_t2 d_t1 d_t0] calibration_logic
.model calibration_logic d_cosim simulation="$ROOT/build/logic/calibration_cosim.so" delay=1n
adac [d_done d_sel d_t5 d_t4 d_t3 d_t2 d_t1 d_t0] [done_x sel_x t5_x t4_x t3_x t2_x t1_x t0_x] logic_out
.model logic_out dac_bridge out_low=0 out_high=1 out_undef=0.5 input_load=1f t_rise=5n t_fall=5n

* CAL_SEL follows the ramping supply into the input switch's gate load
BSEL sel_s 0 v=v(sel_x)*v(vdd)
RSEL sel_s cs 1k
CSEL cs 0 5f

.options method=gear reltol=1e-4 chgtol=3e-16
.tran 100n 280u 0 20n
.control
save v(ready) v(cs)
run
meas tran tready when v(ready)=0.6 rise=1
meas tran tsel when v(cs)=0.6 rise=1
let ready_us = tready*1e6
let sel_us = tsel*1e6
echo "ready_us = $&ready_us"
echo "cal_sel_us = $&sel_us"
.endc
.end
