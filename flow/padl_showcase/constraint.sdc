current_design padl_showcase

# Inputs and outputs are registered. Inputs take a fifth of the period, so
# that no hold buffer is needed behind the clock tree's delay, and outputs
# take nothing, so that the register-to-register path through the PADL cells
# is the critical one.
set clk_period 1.5
set input_fraction 0.2

create_clock -name clk -period $clk_period [get_ports clk]

set_input_delay [expr {$clk_period * $input_fraction}] -clock clk [all_inputs -no_clocks]
set_output_delay 0 -clock clk [all_outputs]
set_load 0.010 [all_outputs]
