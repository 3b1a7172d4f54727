#!/usr/bin/env tclsh
# SAR logic through the stock OpenROAD flow

set root [file normalize [file join [file dirname [info script]] ..]]
set work [file normalize [expr {$argc > 0 ? [lindex $argv 0] : [file join $root build logic_flow]}]]
set flow_home [expr {[info exists env(FLOW_HOME)] ? $env(FLOW_HOME) : "/opt/orfs/flow"}]
file mkdir $work

# Hand the flow its settings
set env(LOGIC_FLOW_ROOT) $root
set env(NUM_CORES) 2
set make [list make -C $flow_home FLOW_HOME=$flow_home WORK_HOME=$work \
    DESIGN_CONFIG=[file join $root flow config.mk]]

# Run synthesis to the final layout
puts "running the flow in $work"
flush stdout
if {[catch {exec {*}$make finish >@stdout 2>@stdout}]} {
    puts "flow failed"
    exit 1
}

# Time the routed block at each corner
puts "timing the routed block"
flush stdout
if {[catch {exec {*}$make run RUN_SCRIPT=[file join $root flow report.tcl] \
        RUN_LOG_NAME_STEM=7_report >@stdout 2>@stdout}]} {
    puts "timing report failed"
    exit 1
}
