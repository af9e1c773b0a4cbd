# Suklat corner timing

# read the routed design at one corner
set corner $::env(SUKLAT_CORNER)
foreach library $::env([string toupper $corner]_LIB_FILES) {
    read_liberty $library
}
read_db $::env(RESULTS_DIR)/6_final.odb
read_spef $::env(RESULTS_DIR)/6_final.spef

# constrain with the tree built
set ::clock_tree_built 1
source $::env(SUKLAT_SDC)
if {![check_setup -verbose]} {
    error "the constraints leave paths unchecked at the $corner corner"
}

# derate 5% early and late
foreach kind {-cell_delay -net_delay} {
    set_timing_derate -early $kind 0.95
    set_timing_derate -late $kind 1.05
}

# report the worst paths and slacks
report_checks -path_delay max -format full_clock_expanded -fields {slew cap fanout} -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
