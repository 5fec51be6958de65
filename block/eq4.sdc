create_clock -name clk -period 10 [get_ports clk]
set_propagated_clock [all_clocks]
set_clock_uncertainty 0.1 [all_clocks]
set_input_transition 0.1 [all_inputs]
set_load 0.005 [all_outputs]
# The EDCVSL outputs need 15 fF at least (min_capacitance), and carry a fan-out of four here
set_load 0.015 [get_ports {and2_t and2_f}]

# Inputs change only while clk is low, 1 ns after it falls as in the Icarus bench, because the reducers
# see the falling edge only after the clock tree and a data edge before that spoils their evaluation.
set_input_delay 1 -clock clk -clock_fall [all_inputs -no_clocks]

set_output_delay 0 -clock clk [get_ports {a_n[*] b_n[*] clk_leaf[*] tie_hi tie_lo}]

# The clocked outputs, and the NCL agreement rails that follow them, hold their value from
# evaluation only until precharge starts at the falling edge, so they are captured there rather
# than a period after the rising edge.
set_output_delay 0 -clock clk -clock_fall [get_ports {and_t and_f and2_t and2_f agree_t agree_f}]
