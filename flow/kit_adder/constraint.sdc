# I/O constraints of the library's routed adder

# a virtual clock, as unripple.blocks.timing gives it
create_clock -name virtual -period 100
set_input_delay 0 -clock virtual [all_inputs]
set_output_delay 0 -clock virtual [all_outputs]

# the reference slew of sky130_fd_sc_hd__buf_2 at tt, and 5 fF on every output
set_input_transition 0.0531 [all_inputs]
set_load 0.005 [all_outputs]
