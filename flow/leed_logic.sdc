source /opt/signoff/sdc.tcl

set period 100.0
set port_budget [expr {0.2 * $period}]
set data_inputs [get_ports {CODE[*]}]
set reset_inputs [get_ports {RST_N EN}]
set switch_lines [get_ports {T[*] TB[*] B[*] BB[*]}]

# CLOCK
create_clock -name clk -period $period [get_ports CLK]
set_clock_uncertainty 0.25 [get_clocks clk]

# DRIVERS AND LOADS
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
# Each switch line carries up to 27 fF of drawn wire in leed_array plus one switch gate.
set_load 0.030 $switch_lines

# PORT BUDGETS
# A fifth of the period on each side is left to the code source and to the switch lines, and
# the logic itself needs only a few ns of the rest.
set outside [at_mean_arrival clk]
set_input_delay {*}$outside $port_budget [concat $data_inputs $reset_inputs]
set_output_delay {*}$outside $port_budget $switch_lines

# ASYNCHRONOUS RESET
# RST_N and EN are released through the two-flop synchroniser, so their paths are only bounded
# to one period and have no removal check against CLK.
set_max_delay -ignore_clock_latency $period -from $reset_inputs
set_false_path -hold -from $reset_inputs

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05
