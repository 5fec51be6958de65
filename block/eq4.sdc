create_clock -name clk -period 10 [get_ports clk]

set_input_delay 0 -clock clk -clock_fall [delete_from_list [all_inputs] [get_ports clk]]
set_output_delay 0 -clock clk [all_outputs]
set_load 0.005 [all_outputs]
