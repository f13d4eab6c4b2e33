current_design rx_controller

set clk_period 39.0625
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# the host's settings come from its own registers on this clk and hold still through a frame, and cmp
# moves only after a cmp_clk edge of this block; both get half a period to arrive and at least a
# tenth of one before they may change
set inputs [get_ports {rate len* cal_en votes* code_in* delay* cmp}]
set_input_delay -max [expr 0.5 * $clk_period] -clock clk $inputs
set_input_delay -min [expr 0.1 * $clk_period] -clock clk $inputs

# rst_n is asynchronous and only reaches the two-stage synchroniser
set_false_path -from [get_ports rst_n]

# outputs drive the leaves' inverters, which switch the analog path; a quarter period is left to them
set_output_delay -max [expr 0.25 * $clk_period] -clock clk [all_outputs]
set_output_delay -min 0 -clock clk [all_outputs]

set_load 0.01 [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y $inputs

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05
