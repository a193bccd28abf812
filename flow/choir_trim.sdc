# Trim logic constraints

current_design choir_trim

set period 25.0
set port_delay [expr {0.2 * $period}]

# Clock
create_clock -name clk -period $period [get_ports clk]
# Hold compares one edge, so it takes less uncertainty than setup
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Ports
# The controls en, trim and load are asynchronous but are timed as ordinary
# inputs, so their synchronisers see a bounded path. The comparator's output
# cmp is read two clocks after its strobe and is timed the same way.
set inputs [all_inputs -no_clocks]
set_driving_cell -lib_cell sg13g2_buf_4 $inputs
set_input_delay -clock clk -max $port_delay $inputs
set_input_delay -clock clk -min 0 $inputs

# Each output drives the gates of an analog block over a short wire
set_load 0.02 [all_outputs]
set_output_delay -clock clk -max $port_delay [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]

# Derates of 5 %
set_timing_derate -early 0.95
set_timing_derate -late 1.05
