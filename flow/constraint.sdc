# Calibration logic constraints

current_design cal_ctrl

set period 31.25
create_clock -name ref_clk -period $period [get_ports ref_clk]
set_clock_uncertainty 0.2 [get_clocks ref_clk]

# inputs and outputs
set_input_delay [expr {$period * 0.2}] -clock ref_clk [delete_from_list [all_inputs] [get_ports ref_clk]]
set_output_delay [expr {$period * 0.2}] -clock ref_clk [all_outputs]
set_load 0.02 [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [delete_from_list [all_inputs] [get_ports ref_clk]]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05
