current_design pipe4

# a virtual clock, because the handshake has no clock; it gives the port paths a reference
# only, and its 10 ns exceeds any path through the four stages, so repair leaves them alone
create_clock -name virtual -period 10

set_input_delay 0 -clock virtual [all_inputs]
set_output_delay 0 -clock virtual [all_outputs]
