# controller constraints

set clk_period 20.0
set io_delay 4.0

# Clock
create_clock -name clk -period $clk_period [get_ports CLK]
set_clock_uncertainty 0.2 [get_clocks clk]

# Port drive and load
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# Port budgets
set_input_delay $io_delay -clock clk [delete_from_list [all_inputs] [get_ports CLK]]
set_output_delay $io_delay -clock clk [all_outputs]

# Derate of 5 %
set_timing_derate -early 0.95
set_timing_derate -late 1.05
