# one corner a session, so that each corner's clock latency stays its own
foreach library $::env(FLOW_LIBERTY) {
  read_liberty $library
}
read_db $::env(FLOW_ODB)
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(FLOW_SPEF)

proc section { name } {
  set channel [open $::env(FLOW_REPORT) a]
  puts $channel "== $name"
  close $channel
}

# figures
section check_setup
check_setup -verbose -no_input_delay -no_output_delay -multiple_clock -no_clock \
  -unconstrained_endpoints -loops -generated_clocks >> $::env(FLOW_REPORT)
section setup
report_worst_slack -max -digits 3 >> $::env(FLOW_REPORT)
section hold
report_worst_slack -min -digits 3 >> $::env(FLOW_REPORT)
section end

# paths
report_checks -path_delay max -group_path_count 5 -digits 2 > $::env(FLOW_PATHS)
report_checks -path_delay min -group_path_count 5 -digits 2 >> $::env(FLOW_PATHS)
report_check_types -max_slew -max_capacitance -max_fanout -violators >> $::env(FLOW_PATHS)
