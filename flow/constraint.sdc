current_design trim

# the platform reads the period for ABC from this line, so keep its form
set clk_period 50
set io_fraction 0.3

create_clock -name trim_clk -period $clk_period [get_ports trim_clk]

set_driving_cell -lib_cell sg13g2_buf_4 [all_inputs]
set_load 0.01 [all_outputs]

# host inputs
# trim_rst_n is released by the same host interface that drives trim_clk, so its release is
# timed for recovery and removal like the data; a false path would leave the reset tree untimed
set_input_delay [expr {$clk_period * $io_fraction}] -clock trim_clk \
    [get_ports {trim_data trim_load trim_rst_n range_high}]

# range_high is a level that is set once and then held, so no path from it is timed
set_false_path -from [get_ports range_high]

# tap into the level shifters
set_output_delay [expr {$clk_period * $io_fraction}] -clock trim_clk [get_ports {tap[*]}]
