current_design liras_digital

source /opt/signoff/sdc.tcl

# bench clock, 40 MHz
create_clock -name clk -period 25 [get_ports clk]

# The won period is the shortest round measured on transistors (fast corner, 1.32 V rail,
# conv bench on the drawn and extracted front end). won is high for about 0.68 ns of it
# (ring bench at fast, narrowest won pulse 679 ps).
create_clock -name won -period 1.27 -waveform {0 0.68} [get_ports won]

# The upper six counter bits are clocked by won through an AND gate with the carry latch,
# which passes only every fourth round, so their own paths have four rounds. They stay on
# won: a generated clock on the gate's output would drop the gate's clock gating check.
set upper_bits [get_cells counter.upper*]
set_multicycle_path -setup 4 -from $upper_bits -to $upper_bits
set_multicycle_path -hold 3 -from $upper_bits -to $upper_bits

# The code register takes count only after done has passed the two-stage synchroniser,
# by which time won has stopped. The bound is one bench clock and hold is not checked.
set_max_delay 25 -ignore_clock_latency -from [get_clocks won] -to [get_clocks clk]
set_false_path -hold -from [get_clocks won] -to [get_clocks clk]

# clear_n clears the counter asynchronously and is released one bench clock before start
# rises, while won is quiet. The bound is one bench clock and removal is not checked.
set_max_delay 25 -ignore_clock_latency -from [get_clocks clk] -to [get_clocks won]
set_false_path -hold -from [get_clocks clk] -to [get_clocks won]

# derates, drivers and loads
set_timing_derate -early 0.95
set_timing_derate -late 1.05
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# rst_n, enable and done are asynchronous to clk and each enters a two-stage synchroniser.
# They are bounded to one bench clock and have no hold check.
set async_inputs [get_ports {rst_n enable done}]
set_input_delay 0 -clock clk $async_inputs
set_max_delay 25 -ignore_clock_latency -from $async_inputs
set_false_path -hold -from $async_inputs

# Outputs count from the mean clock arrival at the registers. No budget is specified for
# them, so a fifth of the bench clock is given.
set outside [at_mean_arrival clk]
set_output_delay {*}$outside -max 5.0 [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]
