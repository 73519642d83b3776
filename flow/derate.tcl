# The derate in force after synthesis, as OpenSTA writes the constraints back

foreach library $::env(TIMING_LIBRARIES) {
  read_liberty $library
}
read_db $::env(RESULTS_DIR)/1_synth.odb
read_sdc $::env(RESULTS_DIR)/1_synth.sdc
write_sdc -no_timestamp $::env(DERATE_SDC)
