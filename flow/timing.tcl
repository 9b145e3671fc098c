# ----------------------------------------------------------------------------
# timing.tcl  routed tcr_counter timing at one Liberty corner
# ----------------------------------------------------------------------------
foreach name {TIMING_LIB TIMING_ODB TIMING_SPEF TIMING_SDC} {
    if {![info exists ::env($name)] || ![file readable $::env($name)]} {
        puts stderr "timing.tcl: $name names no readable file"
        exit 1
    }
}
set check [expr {[info exists ::env(TIMING_CHECK)] ? $::env(TIMING_CHECK) : ""}]
if {$check ni {max min}} {
    puts stderr "timing.tcl: TIMING_CHECK must be max or min"
    exit 1
}

# Design and parasitics
read_liberty $::env(TIMING_LIB)
read_db $::env(TIMING_ODB)
read_spef $::env(TIMING_SPEF)

# Constraints against the built tree
set ::clock_tree_built 1
source $::env(TIMING_SDC)

# Reports
check_setup -verbose
report_checks -path_delay $check -group_path_count 3 -fields {fanout cap slew} -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators
report_worst_slack -$check -digits 3
