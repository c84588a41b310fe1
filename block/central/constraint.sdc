# ----------------------------------------------------------------------------
# constraint.sdc
# Clock and port budgets of the central block
# ----------------------------------------------------------------------------

current_design central

# clock
set clock_period 5.0
create_clock -name clk -period $clock_period [get_ports clk]
set_clock_uncertainty 0.10 [get_clocks clk]

# port budgets
set input_ports [all_inputs -no_clocks]
set_input_delay  1.0 -clock clk $input_ports
set_output_delay 1.0 -clock clk [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $input_ports
set_load 0.010 [all_outputs]
