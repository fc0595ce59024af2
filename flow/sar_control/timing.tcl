# Routed timing at one Liberty corner

foreach lib $::env(CORNER_LIB_FILES) {
  read_liberty $lib
}
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(SDC_FILE)
read_spef $::env(RESULTS_DIR)/6_final.spef
set_propagated_clock [all_clocks]

# List what the constraints or parasitics leave out
report_parasitic_annotation
check_setup -verbose

# Report the worst paths and the electrical limits
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded \
  -fields {slew cap fanout}
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded \
  -fields {slew cap fanout}
report_check_types -max_slew -max_capacitance -max_fanout -violators
report_clock_skew

# Report the worst slacks
report_worst_slack -max -digits 3
report_worst_slack -min -digits 3
