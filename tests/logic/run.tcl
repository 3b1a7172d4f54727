#!/usr/bin/env tclsh
# SAR logic testbench

set root [file normalize [file join [file dirname [info script]] .. ..]]
set build [file join $root build tests logic]
set image [file join $build sar_logic_tb.vvp]
cd $root
file mkdir $build

# Compile the logic with its testbench
puts "compiling rtl/sar_logic.sv with tests/logic/sar_logic_tb.sv"
if {[catch {exec iverilog -g2012 -Wall -o $image rtl/sar_logic.sv tests/logic/sar_logic_tb.sv 2>@1} message]} {
    puts $message
    puts "compilation failed"
    exit 1
}

# Run it and keep its totals line
set totals ""
set channel [open "|vvp -n $image 2>@1" r]
while {[gets $channel line] >= 0} {
    puts $line
    flush stdout
    if {[regexp {^\d+ passed, \d+ failed$} $line]} {
        set totals $line
    }
}

# A run that ends without its totals has failed, whatever its exit status
if {[catch {close $channel}] || ![regexp {^\d+ passed, 0 failed$} $totals]} {
    puts "SAR logic testbench failed"
    exit 1
}
