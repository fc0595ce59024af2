# Power at the typical corner

foreach lib $::env(TYP_LIB_FILES) {
  read_liberty $lib
}
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(SDC_FILE)
read_spef $::env(RESULTS_DIR)/6_final.spef
set_propagated_clock [all_clocks]

# Annotate the simulated activity
# Cells that the flow added after synthesis (clock tree, buffers, ties) are not
# in the simulation, so their activity is propagated from their inputs.
read_vcd -scope $::env(VCD_SCOPE) $::env(VCD_FILE)
report_activity_annotation

report_power -digits 6
