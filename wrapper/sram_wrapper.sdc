# One clock for both ports, its slew between two points of the table grid, and a wire on every dout net so
# that each bit's load (wire and the capture flop's D pin) lies inside the load axis.
create_clock -name clk -period 10 [get_ports clk]
set_clock_transition 0.02 [get_clocks clk]
set_input_delay 0 -clock clk [delete_from_list [all_inputs] [get_ports clk]]
set_input_transition 0.02 [delete_from_list [all_inputs] [get_ports clk]]
set_output_delay 0 -clock clk [all_outputs]
set_load 0.004 [get_nets {dout0[*] dout1[*]}]
