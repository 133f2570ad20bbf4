# wb_block constraints
current_design wb_block

# clock at the reference paper's 125 MHz
set period 8.0
create_clock -name clk -period $period [get_ports CLK]

# port budgets of a fifth of the period
set budget [expr {0.2 * $period}]
set_input_delay $budget -clock clk [delete_from_list [all_inputs] [get_ports CLK]]
set_output_delay $budget -clock clk [all_outputs]
set_input_transition 0.1 [all_inputs]
set_load 0.005 [all_outputs]
