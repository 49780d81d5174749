# Pranull calibration logic constraints

current_design pranull_cal

set clk_period 1000
set io_budget [expr {0.2 * $clk_period}]

# Define the clock
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Set drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Derate cells and nets
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

# Budget the ports
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]
set data_inputs [get_ports {mode hold idle comp code_in[*]}]
set_input_delay {*}$outside -max $io_budget $data_inputs
set_input_delay {*}$outside -min 0 $data_inputs
set_output_delay {*}$outside -max $io_budget [all_outputs]
set_output_delay {*}$outside -min 0 [all_outputs]

# en is asynchronous and is released through the reset synchroniser, so it is
# bounded to the block's share of a period and has no removal check.
set_max_delay -ignore_clock_latency -from [get_ports en] [expr {$clk_period - $io_budget}]
set_false_path -hold -from [get_ports en]
