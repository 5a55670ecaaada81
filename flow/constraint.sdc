current_design sinc3

# The platform reads the synthesis target from a line of exactly this form.
set clk_period 1000.0

create_clock -name bs_clock -period $clk_period [get_ports clk]

# INPUTS
# BS moves after the falling clock edge, where the quantiser retimes its decision.
set_input_delay -max [expr 0.6 * $clk_period] -clock bs_clock [get_ports bs]
set_input_delay -min [expr 0.5 * $clk_period] -clock bs_clock [get_ports bs]

# The reset release is timed for recovery and removal against the BS clock.
set_input_delay [expr 0.2 * $clk_period] -clock bs_clock [get_ports rst_n]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports {bs rst_n}]

# OUTPUTS
set_output_delay [expr 0.2 * $clk_period] -clock bs_clock [all_outputs]
set_load 0.01 [all_outputs]
