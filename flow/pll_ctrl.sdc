# Fintank controller constraints

# Clocks
create_clock -name ref -period 5.0 [get_ports ref]

# fb is constrained at 250 MHz. Band 7 at the fast corner gives at most 7.25 GHz / 32 = 227 MHz.
create_clock -name fb -period 4.0 [get_ports fb]

set_clock_uncertainty -setup 0.1 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# Derate every cell and net delay by 5 %
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drivers and loads
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Register port and control outputs, synchronous to ref
set register_inputs [get_ports {reg_addr[*] reg_wdata[*] reg_we}]
set_input_delay -clock ref -max 1.5 $register_inputs
set_input_delay -clock ref -min 0.5 $register_inputs
set_output_delay -clock ref -max 1.5 [all_outputs]
set_output_delay -clock ref -min 0.0 [all_outputs]

# Asynchronous inputs
# rst_n and window_fail each enter through a two-flop synchroniser, so their arrival is bounded to
# one ref period and never checked for hold.
set asynchronous_inputs [get_ports {rst_n window_fail}]
set_input_delay -clock ref 0.0 $asynchronous_inputs
set_max_delay -ignore_clock_latency 5.0 -from $asynchronous_inputs
set_false_path -hold -from $asynchronous_inputs

# fb counts into ref's domain
# The rise and fall Gray counts cross through two-flop synchronisers. Each count changes once per fb
# period, so the path to the first stage is bounded to one fb period, which holds the bus skew under
# one Gray step.
set gray_capture [get_pins {fb_counter.rise_sync.meta*/D fb_counter.fall_sync.meta*/D}]
set_max_delay -ignore_clock_latency 4.0 -from [all_registers -clock fb] -to $gray_capture
set_false_path -hold -from [all_registers -clock fb] -to $gray_capture

# Reset release into fb's domain
# The synchronised reset is released on ref, asynchronously to fb. Only bit 0 of each counter moves
# on the first fb edge, so the release must reach every fb register within one fb period.
set reset_release [get_pins reset_sync.rst_sync_n*/CLK]
set_max_delay -ignore_clock_latency 4.0 -from $reset_release -to [all_registers -clock fb]
set_false_path -hold -from $reset_release -to [all_registers -clock fb]
