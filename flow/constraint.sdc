# ------------------------------------------------------------------------------
# constraint.sdc -- timing constraints of the sequencer
# ------------------------------------------------------------------------------
current_design kerpa_seq

# ------------------------------------------------------------------------------
# Clock
# ------------------------------------------------------------------------------
create_clock -name clk -period 31.25 [get_ports clk]
set_clock_uncertainty -setup 0.20 [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# ------------------------------------------------------------------------------
# Derates
# ------------------------------------------------------------------------------
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# EN is asynchronous to CLK. It resets every flop and opens the clock gate
# while CLK is low, and the two synchroniser flops take its release, so it
# keeps a delay bound but no hold check.
set_max_delay 5.0 -from [get_ports en] -ignore_clock_latency
set_false_path -hold -from [get_ports en]

# PWR may change at any time. Each bit enters a two-flop synchroniser, and the
# segment register waits for two equal synchronised codes, so a bit that misses
# an edge costs one cycle and needs no hold check.
set_max_delay 5.0 -from [get_ports {pwr0 pwr1}] -ignore_clock_latency
set_false_path -hold -from [get_ports {pwr0 pwr1}]

# The outputs drive the switches of the analog blocks, which sample nothing,
# so each is bounded from its flop's clock pin.
set_max_delay 5.0 -to [all_outputs] -ignore_clock_latency
