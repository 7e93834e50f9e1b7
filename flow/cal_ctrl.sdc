current_design cal_ctrl

# CLOCK
create_clock -name clk -period 30517.6 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
set_clock_transition 0.15 [get_clocks clk]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORTS
set inputs [get_ports {rst_n dig pd}]
set outputs [get_ports {trim[*] cal dig_en kick ready}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

set_input_delay -clock clk -max 2.0 $inputs
set_input_delay -clock clk -min 0.0 $inputs
set_output_delay -clock clk -max 2.0 $outputs
set_output_delay -clock clk -min 0.0 $outputs

# Reset and PD from the SoC and dig from the digitizer are asynchronous to clk and land on two-stage
# synchronisers, so their hold and removal checks are dropped.
set_false_path -hold -from $inputs
