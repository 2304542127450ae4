current_design seq

# CLOCK
# The flow reads the line "set clk_period" for its synthesis target.
set clk_period 1000.0
create_clock -name clk -period $clk_period [get_ports clk]

# PORTS
# Inputs come from host registers on the same clock, and every port leaves a fifth of the
# period to the logic outside. The minimum delays are zero, so that the flow repairs hold on
# the inputs too.
set inputs [delete_from_list [all_inputs] [get_ports clk]]
set_input_delay -max [expr {0.2 * $clk_period}] -clock clk $inputs
set_input_delay -min 0 -clock clk $inputs
set_output_delay -max [expr {0.2 * $clk_period}] -clock clk [all_outputs]
set_output_delay -min 0 -clock clk [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_2 -pin X $inputs
set_load 0.02 [all_outputs]

# DERATE
set_timing_derate -early -cell_delay -net_delay 0.95
set_timing_derate -late -cell_delay -net_delay 1.05
