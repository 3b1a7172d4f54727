#!/usr/bin/env tclsh
# SAR logic bench

set root [file normalize [file join [file dirname [info script]] ..]]
if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set work [file normalize $env(SIGNOFF_DIR)]
} else {
    set work [file join $root build tests logic]
}

proc give_up {message} {
    puts "logic_bench: $message"
    exit 1
}

# Choose the analog core
# The model reads its parameters from the file given after --model.
set core [file join $root tests logic sar_core_behavioural.sv]
set defines {}
set plusargs {}
set arguments $argv
while {[llength $arguments] > 0} {
    set arguments [lassign $arguments argument]
    switch -- $argument {
        --model {
            set arguments [lassign $arguments parameters]
            if {$parameters eq "" || ![file readable $parameters]} {
                give_up "--model needs a readable parameter file"
            }
            set seed 1
            if {[info exists env(SIGNOFF_SEED)] && [string is integer -strict $env(SIGNOFF_SEED)]} {
                set seed $env(SIGNOFF_SEED)
            }
            set core [file join $root model punch_sar_model.sv]
            set defines {-DPUNCH_SAR_MODEL}
            # The model carries its comparator noise, an estimate from .noise of about 0.1 LSB rms
            # at the typical corner, well inside the 2 LSB the bench allows each code.
            set plusargs [list +parameters=[file normalize $parameters] +seed=$seed]
        }
        default {
            give_up "unknown option $argument"
        }
    }
}

set logic [file join $root rtl sar_logic.sv]
set benches [list \
    sar_logic_tb [list $logic $core [file join $root tests logic sar_logic_tb.sv]] \
    sar_logic_reset_tb [list $logic [file join $root tests logic sar_logic_reset_tb.sv]]]
set bench_plusargs [dict create sar_logic_tb $plusargs sar_logic_reset_tb {}]

# Find the simulator
foreach tool {iverilog vvp} {
    if {[auto_execok $tool] eq ""} {
        give_up "$tool is not installed"
    }
}
foreach {bench sources} $benches {
    foreach source $sources {
        if {![file readable $source]} {
            give_up "$source is missing"
        }
    }
}
file mkdir $work

set total 0
foreach {bench sources} $benches {
    set image [file join $work $bench.vvp]
    set log [file join $work $bench.log]

    # Compile the bench
    puts "compiling $bench"
    flush stdout
    file delete -force $image
    if {[catch {exec iverilog -g2012 -Wall {*}$defines -s $bench -o $image {*}$sources 2>@1} message]} {
        puts $message
        give_up "$bench did not compile"
    }

    # Run it, keeping its log and its totals line
    puts "running $bench"
    flush stdout
    set totals ""
    set output [open $log w]
    set channel [open "|vvp -n [list $image] [dict get $bench_plusargs $bench] 2>@1" r]
    while {[gets $channel line] >= 0} {
        puts $output $line
        puts "  $line"
        flush stdout
        regexp {^(\d+) passed, (\d+) failed$} $line totals
    }
    close $output
    set crashed [catch {close $channel} message]

    # Take the failed checks only from a run that ended cleanly with its totals
    if {$crashed} {
        puts $message
        give_up "$bench stopped with an error"
    }
    if {![regexp {^(\d+) passed, (\d+) failed$} $totals -> passed failed]} {
        give_up "$bench ended without its totals"
    }
    if {$passed == 0} {
        give_up "$bench made no check"
    }
    incr total $failed
}

puts "failures = $total"
