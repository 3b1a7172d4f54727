#!/usr/bin/env tclsh
# Routed SAR logic slack and violations

set root [file normalize [file join [file dirname [info script]] ..]]
set work [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : [file join $root build logic_flow]}]
set work [file normalize $work]
file mkdir $work
set log [file join $work flow.log]

# Run the flow and keep its output
puts "running flow/run.tcl in $work, log in $log"
flush stdout
set failed [catch {exec tclsh [file join $root flow run.tcl] [file join $work flow] >$log 2>@1}]
set channel [open $log]
set text [read $channel]
close $channel
if {$failed} {
    puts [join [lrange [split [string trimright $text] \n] end-20 end] \n]
    puts "the flow failed"
    exit 1
}

# Read every figure the report must hold
proc figure {text name} {
    set number {[-+]?[0-9]+(?:\.[0-9]*)?(?:[eE][-+]?[0-9]+)?}
    if {![regexp -line "^$name = ($number)\\s*\$" $text -> value]} {
        puts "the flow report has no $name"
        exit 1
    }
    if {abs($value) > 1e6} {
        puts "$name = $value is no timed path"
        exit 1
    }
    return $value
}

set slacks {}
foreach corner {slow fast} {
    foreach check {setup hold} {
        set slack [figure $text ${corner}_${check}_slack_ns]
        puts [format "worst %s slack at the %s corner: %.3f ns" $check $corner $slack]
        lappend slacks $slack
    }
}
set drc [figure $text route_drc_violations]
set antenna [figure $text antenna_violations]
puts "detailed-routing violations: $drc, antenna violations: $antenna"

# Print the judged figures
puts [format "worst_slack_ns = %.4f" [tcl::mathfunc::min {*}$slacks]]
puts "route_violations = [expr {$drc + $antenna}]"
