# The wrapper's constraints with a 4-ns clock: read data leaves the macro after the falling edge at 2 ns and is
# captured at the next rising edge, 4 ns.
create_clock -name clk -period 4 [get_ports clk]
set_clock_transition 0.02 [get_clocks clk]
set_input_delay 0 -clock clk [delete_from_list [all_inputs] [get_ports clk]]
set_input_transition 0.02 [delete_from_list [all_inputs] [get_ports clk]]
set_output_delay 0 -clock clk [all_outputs]
set_load 0.004 [get_nets {dout0[*] dout1[*]}]
