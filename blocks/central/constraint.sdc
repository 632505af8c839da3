# The block has no register, so one virtual clock times every input-to-output path.
create_clock -name vclk -period 10.0
set_input_delay 0.5 -clock vclk [all_inputs]
set_output_delay 0.5 -clock vclk [all_outputs]
set_input_transition 0.1 [all_inputs]
set_load 0.01 [all_outputs]
