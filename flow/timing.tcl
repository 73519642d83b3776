# One Liberty corner of the routed ms_top: slack, violators and the derate seen on a path

foreach library $::env(TIMING_LIBRARIES) {
  read_liberty $library
}
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(TIMING_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(RESULTS_DIR)/6_final.spef

puts "corner $::env(TIMING_CORNER)"
report_units
report_worst_slack -max -digits 2
report_worst_slack -min -digits 2
report_tns -digits 2
report_check_types -max_slew -max_capacitance -violators

# worst paths and the serialiser inputs
report_checks -path_delay max -group_path_count 3 -digits 2
report_checks -path_delay min -group_path_count 3 -digits 2
report_checks -path_delay max -to [get_ports {tx_data* tx_enable dqs_data* dqs_enable}] -digits 2
report_checks -path_delay min -to [get_ports {tx_data* tx_enable dqs_data* dqs_enable}] -digits 2

# derate
# We time the worst register-to-register path of each kind again with the derate removed.
# The ratio of its two arrivals is the derate that the flow applied.
proc data_arrival {min_max from to} {
  set path_end [lindex [find_timing_paths -path_delay $min_max -from $from -to $to] 0]
  return [sta::time_sta_ui [$path_end data_arrival_time]]
}

set measured {}
foreach {min_max kind} {max late min early} {
  set path_end [lindex [find_timing_paths -path_delay $min_max -from [all_registers -clock_pins] \
    -to [all_registers -data_pins]] 0]
  set from [get_property $path_end startpoint]
  set to [get_property $path_end endpoint]
  lappend measured $min_max $kind $from $to [data_arrival $min_max $from $to]
}
unset_timing_derate
foreach {min_max kind from to derated} $measured {
  puts [format "derate %s arrival %.3f plain %.3f from %s to %s" $kind $derated \
    [data_arrival $min_max $from $to] [get_full_name $from] [get_full_name $to]]
}
