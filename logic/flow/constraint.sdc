# Calibration logic timing

current_design calibration

# Clock
set clock_period 1000.0
create_clock -name clk -period $clock_period [get_ports clk]

# Asynchronous inputs
# EN and READY reach the reset synchroniser and SLOPE its own two flops, so
# none of them has a path to time.
set_false_path -from [get_ports {en ready slope}]

# Outputs into the analog top
set_output_delay [expr {0.2 * $clock_period}] -clock clk [get_ports {trim[*] cal_sel cal_done}]
set_load 0.02 [all_outputs]

# Derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05
