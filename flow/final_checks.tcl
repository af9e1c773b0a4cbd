# Suklat final route checks

read_db $::env(RESULTS_DIR)/6_final.odb

# check the final route's design rules
drt::check_drc -output_file $::env(SUKLAT_DRC_REPORT)

# check antennas
check_antennas -report_file $::env(SUKLAT_ANTENNA_REPORT)
