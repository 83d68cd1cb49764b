current_design kisal_trim

set clock_period 100.0
set io_budget    [expr {0.2 * $clock_period}]

# CLOCK
create_clock -name clk -period $clock_period [get_ports clk]

# INPUTS
# The minimum input delay stands for the source register's clock-to-Q and wire, so that hold
# at the inputs is timed against the clock tree's latency and repaired where it falls short.
set data_inputs [all_inputs -no_clocks]
set_input_delay -max $io_budget -clock clk $data_inputs
set_input_delay -min 1.0 -clock clk $data_inputs
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $data_inputs

# OUTPUTS
set_output_delay $io_budget -clock clk [all_outputs]
set_load 0.02 [all_outputs]
