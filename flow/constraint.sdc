current_design trim_controller

# The platform reads clk_period from this file for synthesis.
set clk_period 20.0
set event_period 60.0

# CLOCKS
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# req clocks the toggle flip-flop directly, so it is a clock of its own. Its period
# is the pixel's fastest event rate, 16.7 MHz at 1 uA, and times the toggle's own loop.
create_clock -name req -period $event_period [get_ports req]

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORTS
# start and rst_n come from chip-level logic on clk. The outputs drive the pixel's
# trim and reference switches, and done goes back to the chip.
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

set chip_inputs [get_ports {start rst_n}]
set_input_delay -clock clk -max [expr 0.3 * $clk_period] $chip_inputs
set_input_delay -clock clk -min 0.5 $chip_inputs
set_output_delay -clock clk -max [expr 0.3 * $clk_period] [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# EVENT CROSSING
# Two flip-flops on clk resynchronise the toggle. Its path to the first stage is
# held to a quarter period, so the synchroniser keeps most of a period to settle,
# and has no hold check, which means nothing between unrelated clocks.
set_max_delay -ignore_clock_latency -from [get_clocks req] -to [get_clocks clk] [expr 0.25 * $clk_period]
set_false_path -hold -from [get_clocks req] -to [get_clocks clk]

# The reset's release is not timed against req: an event at the release is never
# counted, because a search begins only with start afterwards.
set_false_path -from [get_ports rst_n] -to [get_clocks req]
