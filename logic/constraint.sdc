current_design alp_ctrl

# stage clock, 10 MHz
set clk_period 100
create_clock -name clk -period $clk_period [get_ports clk]

# lp and rst_n are asynchronous to clk and enter through synchronizers
set async_inputs [get_ports {lp rst_n}]
set_input_delay 0 -clock clk $async_inputs
set_max_delay 10 -from $async_inputs
set_false_path -hold -from $async_inputs

# lp_bias and valid must be stable before the next stage samples late in p1
set_output_delay 10 -clock clk [all_outputs]
