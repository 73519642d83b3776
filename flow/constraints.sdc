# ms_top timing, in ps and fF

# clocks
create_clock -name clk_tx -period 500 [get_ports clk_tx]
create_clock -name clk_rx -period 500 [get_ports clk_rx]
create_clock -name clk -period 2000 [get_ports clk]
set_clock_uncertainty 5 [get_clocks {clk clk_tx clk_rx}]

# derate at both corners
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# port drive and load
set_input_transition 30 [all_inputs]
set_load 1.0 [all_outputs]

# crossings
# clk, clk_tx and clk_rx have no fixed phase to one another. Every crossing is a toggle through a
# two-flop synchroniser, and the word it announces is launched no later than the toggle and held
# until the far side has taken it. We bound each crossing's data path to one clk_tx period and
# leave out hold. The far side takes the word two periods after the toggle's first sampling
# edge, so the word has settled at least one period before. The same bound covers the release
# of the clk_rx clear pins by rd_gate, which must come before the first falling edge of clk_rx.
# That edge follows the gate's opening by at least 375 ps of gate lead, 250 ps of strobe path
# and half a clk_rx period, so the bound leaves at least 375 ps.
foreach from {clk clk_tx clk_rx} {
  foreach to {clk clk_tx clk_rx} {
    if {$from != $to} {
      set_max_delay 500 -ignore_clock_latency -from [get_clocks $from] -to [get_clocks $to]
      set_false_path -hold -from [get_clocks $from] -to [get_clocks $to]
    }
  }
}

# host side and codes on clk
set host_inputs [get_ports {reg_address* reg_write_data* reg_write standby host_write host_write_data* host_read}]
set_input_delay 400 -clock clk $host_inputs
set_output_delay 400 -clock clk [get_ports {reg_read_data* read_valid read_data* ready error dram_read dram_train
  dram_write cal trim_rise* trim_fall* trim_zq* zq_enable_b zq_pull_down_mode zq_swap zq_pull_up* zq_pull_down* vref_code*
  master_coarse* master_fine* read_coarse* read_fine* write_coarse* write_fine* ck0_enable ck180_enable}]

# reset
# rst_n only clears the reset synchronisers of clk and clk_tx, so the port has no timing. The
# trees behind the synchronisers are timed as recovery and removal checks in their own clocks.
set_false_path -from [get_ports rst_n]

# comparators and detector
# These enter two-flop synchronisers in clk and have no timing of their own.
set_false_path -from [get_ports {slicer_rise slicer_fall zq_compare detector}]

# serialiser inputs
# d0..d3 of both serialisers and their enables must change 105 to 230 ps after CK0, the
# window that the lane decks drive, so the CK270 retiming sees them settled. We take the
# edge at the clk_tx pin as CK0 at the serialisers (ck0), so this check takes no clock
# uncertainty beyond the derate.
create_clock -name ck0 -period 500
set serialiser_ports [get_ports {tx_data* tx_enable dqs_data* dqs_enable}]
set_output_delay -max [expr {500 - 230}] -clock ck0 $serialiser_ports
set_output_delay -min -105 -clock ck0 $serialiser_ports

# read gate
# The gate opens in the idle-low time ahead of the preamble, hundreds of ps wide.
set_output_delay -max 100 -clock clk_tx [get_ports rd_gate]
set_output_delay -min 0 -clock clk_tx [get_ports rd_gate]

# demux nibbles on clk_rx
# We take clk_rx from the rising demux's clkdiv. Its q0 and q1 follow clk_rx by a flop's
# clock-to-q (16.7 ps at ff, 29.9 ps at ss). The falling demux's clkdiv comes one UI later,
# so its outputs arrive up to 155 ps. The FIFO takes the nibble on the falling edge of clk_rx,
# so setup is checked at 250 ps and hold against the next rising edge.
set_input_delay -max 155 -clock clk_rx [get_ports rx_nibble*]
set_input_delay -min 16 -clock clk_rx [get_ports rx_nibble*]
