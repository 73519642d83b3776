###############################################################################
# Created by write_sdc
###############################################################################
current_design ms_top
###############################################################################
# Timing Constraints
###############################################################################
create_clock -name clk_tx -period 500.0000 [get_ports {clk_tx}]
set_clock_uncertainty 5.0000 clk_tx
create_clock -name clk_rx -period 500.0000 [get_ports {clk_rx}]
set_clock_uncertainty 5.0000 clk_rx
create_clock -name clk -period 2000.0000 [get_ports {clk}]
set_input_delay 400.0000 -clock [get_clocks {clk}] -add_delay [get_ports {host_read}]
set_input_transition 30.0000 [get_ports {reg_write_data[1]}]
set_input_transition 30.0000 [get_ports {reg_write_data[0]}]
set_input_transition 30.0000 [get_ports {rx_nibble[3]}]
set_input_transition 30.0000 [get_ports {rx_nibble[2]}]
set_input_transition 30.0000 [get_ports {rx_nibble[1]}]
set_input_transition 30.0000 [get_ports {rx_nibble[0]}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
###############################################################################
# Design Rules
###############################################################################
