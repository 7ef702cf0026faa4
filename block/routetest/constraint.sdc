# stl_routetest: a virtual clock for the port paths; the block has no clock of its own
set clk_period 20.0
create_clock -name vclk -period $clk_period
set_input_delay 2.0 -clock vclk [all_inputs]
set_output_delay 2.0 -clock vclk [all_outputs]
set_load 0.01 [all_outputs]
