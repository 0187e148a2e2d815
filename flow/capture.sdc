set period 5.0
set budget 1.0

create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [all_inputs]
set_load 0.02 [all_outputs]

# rst_n is released in step with clk, so recovery and removal are timed against it
set_input_delay -max $budget -clock clk [get_ports rst_n]
set_input_delay -min 0 -clock clk [get_ports rst_n]
set_output_delay -max $budget -clock clk [all_outputs]
set_output_delay -min 0 -clock clk [all_outputs]

# d comes from the converter with no relation to clk and enters only the first rank, so it keeps a
# bound of one period and no hold check
set_max_delay $period -ignore_clock_latency -from [get_ports {d[*]}]
set_false_path -hold -from [get_ports {d[*]}]
