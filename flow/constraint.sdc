current_design liras_digital

source /opt/signoff/sdc.tcl

# bench clock, 20 MHz
create_clock -name clk -period 50 [get_ports clk]

# won runs at the shortest clk-to-clk round and its narrowest pulse over the supply and
# temperature ranges, both at ff, 1.32 V and 0 C with a 1.32 V rail (1.185 and 0.583 ns,
# conv bench on the extracted front, make crossings). The won_clock row holds the ring to
# these figures at each corner.
create_clock -name won -period 1.18 -waveform {0 0.58} [get_ports won]

# done rises at most once a slot and clocks the done flag alone.
create_clock -name done -period 500 [get_ports done]

# Bits 2 and 3 are clocked by won through the first gate, which passes every fourth round,
# so their own paths and their carry into the second gate's latch have four rounds. They
# stay on won: a generated clock on a gate's output would drop that gate's gating check.
set middle_bits [get_cells counter.middle*]
set upper_latch [get_cells counter.open_upper*]
set_multicycle_path -setup 4 -from $middle_bits -to [concat $middle_bits $upper_latch]
set_multicycle_path -hold 3 -from $middle_bits -to [concat $middle_bits $upper_latch]

# Bits 4 to 7 are clocked through both gates, which pass every sixteenth round.
set upper_bits [get_cells counter.upper*]
set_multicycle_path -setup 16 -from $upper_bits -to $upper_bits
set_multicycle_path -hold 15 -from $upper_bits -to $upper_bits

# start falls on edge 8 and holds the core's won and done latches reset, so the count and
# the done flag stand still for a whole bench clock before the capture on edge 9. Half a
# clock is allowed and hold is not checked.
set_max_delay 25 -ignore_clock_latency -from [get_clocks {won done}] -to [get_clocks clk]
set_false_path -hold -from [get_clocks {won done}] -to [get_clocks clk]

# clear_n clears the counter and the done flag asynchronously. It moves on edges 0 and 1 of
# the slot, while start is low and won and done are quiet. Half a clock is allowed and
# removal is not checked.
set_max_delay 25 -ignore_clock_latency -from [get_clocks clk] -to [get_clocks {won done}]
set_false_path -hold -from [get_clocks clk] -to [get_clocks {won done}]

# derates, drivers and loads
set_timing_derate -early 0.95
set_timing_derate -late 1.05
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# rst_n and enable are asynchronous to clk and each enters a two-stage synchroniser. They
# are bounded to half a bench clock and have no hold check.
set async_inputs [get_ports {rst_n enable}]
set_input_delay 0 -clock clk $async_inputs
set_max_delay 25 -ignore_clock_latency -from $async_inputs
set_false_path -hold -from $async_inputs

# Outputs count from the mean clock arrival at the registers. No budget is specified for
# them, so a fifth of the bench clock is given.
set outside [at_mean_arrival clk]
set_output_delay {*}$outside -max 10.0 [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]
