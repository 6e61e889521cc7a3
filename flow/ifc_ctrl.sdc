# Controller constraints

set clk_period 10.0
set io_delay 3.0

# Clocks
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# The channel fires at most every 200 ns up to twice full scale, with a pulse of about 2.5 ns.
create_clock -name fire -period 200.0 -waveform {0 2.5} [get_ports fire]

# Only the toggle flop runs on fire. The three-flop synchroniser takes it into clk, and the
# toggle's reset comes from the clk domain while fire is idle, so no path between them is timed.
set_clock_groups -asynchronous -group [get_clocks clk] -group [get_clocks fire]

# Ports
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_input_delay -clock clk -max $io_delay [all_inputs -no_clocks]
set_input_delay -clock clk -min 0.0 [all_inputs -no_clocks]
set_output_delay -clock clk -max $io_delay [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
set_load 0.01 [all_outputs]

# The reset is asserted asynchronously and released through its own two-flop synchroniser,
# so the port itself carries no timed path.
set_false_path -from [get_ports rst_n]

# Derates
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05
