# Routing checks on the final layout

read_db $::env(RESULTS_DIR)/6_final.odb

check_antennas -report_file $::env(REPORTS_DIR)/final_antennas.log
puts "routed = [design_is_routed -verbose]"
