# Trim controller timing

current_design trim_ctrl

# tester clock, 50 MHz
# The flow reads abc's delay target from a line "set clk_period", and takes 0 when it finds none.
set clk_period 20.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# tester pins
# The tester drives its pins between 1 and 4 ns after its clock edge.
# It strobes the outputs with 4 ns of setup and 0.5 ns of hold.
set tester_inputs [list [get_ports rst_n] [get_ports start] [get_ports verdict_valid] [get_ports above]]
set tester_outputs [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 $tester_outputs
set_input_delay -clock clk -max 4.0 $tester_inputs
set_input_delay -clock clk -min 1.0 $tester_inputs
set_output_delay -clock clk -max 4.0 $tester_outputs
set_output_delay -clock clk -min -0.5 $tester_outputs

# on-chip variation
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05
