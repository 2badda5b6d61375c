current_design pulse_skip

# CLOCK
create_clock -name clock -period 100 [get_ports CLK]
set_clock_transition 1.0 [get_clocks clock]

# INPUTS
# EN clears every flop and latch, and the input clock gate takes it only while CLK is low. It is
# synchronised before it gates anything else.
set_false_path -from [get_ports EN]
set_input_transition 1.0 [get_ports EN]

# BELOW follows the falling edge of CLKC. The comparator bench gives 1.4 ns at ss_cold, and
# 20 ns is budgeted.
set_input_delay 20 -clock clock -clock_fall [get_ports BELOW]
set_input_transition 1.0 [get_ports BELOW]

# OUTPUTS
set_load 0.02 [all_outputs]
set_output_delay 5 -clock clock [get_ports {READY CLEAR}]

