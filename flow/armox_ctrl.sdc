# armox_ctrl constraints

# Port budgets count from the registers' mean clock arrival once the tree is built
source /opt/signoff/sdc.tcl

# Clock, 20 MHz
create_clock -name clk -period 50 [get_ports clk]
set_clock_uncertainty -setup 0.5 [get_clocks clk]
set_clock_uncertainty -hold 0.1 [get_clocks clk]

# Drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Derate cells and wires
set_timing_derate -early 0.95
set_timing_derate -late 1.05

set outside [at_mean_arrival clk]

# The latch fires on the falling edge and holds, so cmp_i can change no
# earlier than 25 ns after a rising edge and has settled by 30 ns.
set_input_delay {*}$outside -max 30 [get_ports cmp_i]
set_input_delay {*}$outside -min 25 [get_ports cmp_i]

# The switch buffers take about 10 ns and need no hold
set_output_delay {*}$outside -max 10 [all_outputs]
set_output_delay {*}$outside -min 0 [all_outputs]

# rst_n is released asynchronously, and range_i and track_i enter two-flop
# synchronisers, so they get a bound on their wires and no hold check.
set asynchronous [get_ports {rst_n range_i track_i}]
set_max_delay 10 -ignore_clock_latency -from $asynchronous
set_false_path -hold -from $asynchronous
