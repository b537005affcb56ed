# ludra_judge: the filter's 2 MHz clock with a 5% derate
current_design ludra_judge

set clock_period 500.0
create_clock -name clk -period $clock_period [get_ports clk]
set_clock_uncertainty -setup 0.5 [get_clocks clk]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# test, rst_n and cmp are asynchronous and pass synchronisers inside
set_false_path -from [get_ports {test rst_n cmp}]

# the window limits are static pins, and done and pass are read long after they settle
set_input_delay [expr {0.2 * $clock_period}] -clock clk [get_ports {lim_lo[*] lim_hi[*]}]
set_output_delay [expr {0.2 * $clock_period}] -clock clk [get_ports {done pass}]
set_load 0.01 [get_ports {done pass}]
