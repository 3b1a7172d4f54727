#!/usr/bin/env tclsh
# SAR logic testbench and reset test

set root [file normalize [file join [file dirname [info script]] .. ..]]
unset -nocomplain env(SIGNOFF_DIR)

# Run both through the logic bench and keep its figure
set figure ""
set channel [open "|tclsh [list [file join $root scripts logic_bench.tcl]] $argv 2>@1" r]
while {[gets $channel line] >= 0} {
    puts $line
    flush stdout
    regexp {^failures = (\d+)$} $line -> figure
}

# A run that ends without its figure has failed, whatever its exit status
if {[catch {close $channel}] || $figure ne "0"} {
    puts "SAR logic testbench failed"
    exit 1
}
