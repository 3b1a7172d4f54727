# Sign-off timing of the routed SAR logic

set results $::env(RESULTS_DIR)
set reports $::env(REPORTS_DIR)

# Load the routed block at both corners
read_db [file join $results 6_final.odb]
define_corners {*}$::env(CORNERS)
foreach corner $::env(CORNERS) {
    foreach library $::env([string toupper $corner]_LIB_FILES) {
        read_liberty -corner $corner $library
    }
}

# Read the project's own constraints, not the flow's rewritten copy
read_sdc $::env(SDC_FILE)
set_propagated_clock [all_clocks]
set sta_recovery_removal_checks_enabled 1
read_spef [file join $results 6_final.spef]

# List what is left unconstrained
check_setup -verbose

# Report the worst paths and slacks
foreach corner $::env(CORNERS) {
    report_checks -corner $corner -path_delay max -format full_clock_expanded -digits 3
    report_checks -corner $corner -path_delay min -format full_clock_expanded -digits 3
}
foreach corner $::env(CORNERS) {
    foreach {check side} {setup max hold min} {
        set slack [worst_slack -corner $corner -$side]
        puts [format "%s_%s_slack_ns = %.4f" $corner $check $slack]
    }
}

# Count detailed-routing and antenna violations
set drc_report [file join $reports 5_route_drc.rpt]
if {![file exists $drc_report]} {
    puts "missing $drc_report"
    exit 1
}
set channel [open $drc_report]
set drc [regexp -all -line {^\s*violation type} [read $channel]]
close $channel
set antenna [check_antennas]
puts "route_drc_violations = $drc"
puts "antenna_violations = $antenna"
