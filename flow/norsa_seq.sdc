current_design norsa_seq

# CLOCK
# The period is the 1 MHz of the wake benches. The uncertainty is the source's jitter, which
# shortens a cycle but leaves launch and capture on one edge for hold.
create_clock -name clk -period 1000 [get_ports clk]
set_clock_uncertainty -setup 1 [get_clocks clk]

# INPUTS
# Both inputs come through a buf_2 fed with 3 ns edges, as in the benches.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X \
  -input_transition_rise 3 -input_transition_fall 3 [all_inputs]

# POWER-DOWN INPUT
# pd reaches the asynchronous set or reset of every register. Its fall is retimed by the
# two-flop synchroniser, and the other registers hold until the second flop releases them, so
# no path from pd is timed.
set_false_path -from [get_ports pd]

# OUTPUTS
# Each output drives one buf_2 and its wire. The analog side that follows has no clock.
set_load 0.005 [all_outputs]
set_false_path -to [all_outputs]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05
