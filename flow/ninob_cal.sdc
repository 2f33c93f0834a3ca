current_design ninob_cal

set period 100.0
set port_share 0.2

create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# kit buffers at every port
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# port budgets from the mean clock arrival once the tree is built
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]
set inputs [get_ports {rst_n cmp idle load load_code[*] interval[*]}]
set_input_delay {*}$outside -max [expr {$port_share * $period}] $inputs
set_input_delay {*}$outside -min 0.0 $inputs
set_output_delay {*}$outside -max [expr {$port_share * $period}] [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]

# rst_n is released asynchronously and reaches only the clear pins of the two synchroniser stages,
# which absorb a release near the clock edge. Its removal check is dropped, and recovery stays
# bounded by the input delay above.
set_false_path -hold -from [get_ports rst_n]
