# The mixed block in its functional mode: one 100 MHz clock; te and s at 0 (scan off:
# the clock gate's TE, the clock muxes' selects and the LSSD scan clocks A and B held).
current_design mixed
set clk_period 10.0
create_clock -name core_clock -period $clk_period [get_ports clk]
set_case_analysis 0 [get_ports {te s}]
set_input_delay [expr {$clk_period * 0.2}] -clock core_clock [all_inputs -no_clocks]
set_output_delay [expr {$clk_period * 0.2}] -clock core_clock [all_outputs]
