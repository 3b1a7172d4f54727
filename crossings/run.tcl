# Corner crossing runs

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root

set config [expr {[llength $argv] > 0 ? [lindex $argv 0] : "crossings/punch_sar_crossings.toml"}]
set jobs [expr {[llength $argv] > 1 ? [lindex $argv 1] : 2}]
set out build/crossings

# Read corners, benches and rows from the configuration
proc entries {path} {
    set corners {}
    set benches {}
    set rows {}
    set table ""
    set stream [open $path]
    foreach line [split [read $stream] "\n"] {
        if {[regexp {^\s*\[\[?([\w.]+)\]\]?\s*$} $line -> table]} {
            if {$table eq "spec"} {
                lappend rows [dict create]
            }
            continue
        }
        if {![regexp {^\s*(\w+)\s*=\s*"?([^"]*?)"?\s*$} $line -> key value]} {
            continue
        }
        switch -- $table/$key {
            corner/name { lappend corners $value }
            bench/name { lappend benches $value }
            spec/name - spec/figure - spec/min - spec/max - spec/at {
                lset rows end [dict replace [lindex $rows end] $key $value]
            }
        }
    }
    close $stream
    return [list $corners $benches $rows]
}

lassign [entries $config] corners benches rows
if {[llength $corners] == 0 || [llength $benches] == 0 || [llength $rows] == 0} {
    puts stderr "crossings: $config names no corner, bench or row"
    exit 2
}

# Queue one sim of each bench at each corner
set queue {}
foreach bench $benches {
    foreach corner $corners {
        lappend queue [list $bench $corner]
    }
}
file mkdir $out
puts "crossings: [llength $queue] runs of [llength $benches] benches at [llength $corners] corners, $jobs at a time"

# Start the next sim, timed with its children
proc start {} {
    global queue running config out
    set queue [lassign $queue next]
    lassign $next bench corner
    set folder $out/$bench/$corner
    file delete -force $folder
    file mkdir $folder
    set command [list /usr/bin/time -f "%U %S" -o $folder/cpu.txt \
        signoff sim $config $bench --corner $corner -j 1 --out $folder/run]
    set log [open $folder/sim.log w]
    set channel [open "|$command 2>@1" r]
    fconfigure $channel -blocking 0
    fileevent $channel readable [list collect $channel $log $bench $corner]
    incr running
    puts "start $bench at $corner"
}

# Copy a sim's output and note its end
proc collect {channel log bench corner} {
    global running finished
    puts -nonewline $log [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set failed [catch {close $channel}]
    close $log
    incr running -1
    puts "done  $bench at $corner[expr {$failed ? ", sim exited non-zero" : ""}]"
    set finished 1
}

# Keep the given number of sims running
set running 0
while {[llength $queue] > 0 || $running > 0} {
    while {[llength $queue] > 0 && $running < $jobs} {
        start
    }
    vwait finished
}

# Read the CPU seconds of one sim
proc cpu_seconds {folder} {
    if {[catch {open $folder/cpu.txt} stream]} {
        return ""
    }
    set words [lindex [split [string trim [read $stream]] "\n"] end]
    close $stream
    if {[llength $words] != 2 || ![string is double -strict [lindex $words 0]]} {
        return ""
    }
    return [expr {[lindex $words 0] + [lindex $words 1]}]
}

# Read the rows of a sim's table, by row name
proc table_rows {folder} {
    set result [dict create]
    if {[catch {open $folder/run/spec/table.md} stream]} {
        return $result
    }
    foreach line [lrange [split [read $stream] "\n"] 2 end] {
        set cells [lmap cell [split [string trim $line |] |] {string trim $cell}]
        if {[llength $cells] == 8} {
            lassign $cells name limit worst unit where least greatest status
            dict set result $name [dict create limit $limit value $worst unit $unit where $where status $status]
        }
    }
    close $stream
    return $result
}

# Tabulate every row at every corner
set lines [list "| Corner | Bench | Conditions | Row | Figure | Value | Limit | Result | CPU s |" \
    "|---|---|---|---|---|---|---|---|---|"]
set total 0.0
set failures 0
set unfinished {}
foreach bench $benches {
    foreach corner $corners {
        set folder $out/$bench/$corner
        set cpu [cpu_seconds $folder]
        if {$cpu ne ""} {
            set total [expr {$total + $cpu}]
        }
        set found [table_rows $folder]
        foreach row $rows {
            set figure [dict get $row figure]
            if {![string match $bench.* $figure]} {
                continue
            }
            set name [dict get $row name]

            # Count a row that the sim left out or could not measure as failed
            set value ""
            set limit [join [concat \
                [expr {[dict exists $row min] ? [list "at least [dict get $row min]"] : {}}] \
                [expr {[dict exists $row max] ? [list "at most [dict get $row max]"] : {}}]] ", "]
            set conditions ""
            if {[dict exists $row at]} {
                set conditions [string map {"{" "" "}" "" "[" "" "]" "" " = " "=" ", " " "} [dict get $row at]]
            }
            set result fail
            if {[dict exists $found $name]} {
                dict with found $name {
                    if {$where ne ""} {
                        set conditions [string trim [string range $where [string length $corner] end]]
                    }
                    if {$value ne ""} {
                        set value "$value $unit"
                    }
                    if {[string match met* $status]} {
                        set result pass
                    }
                }
            }
            if {$result eq "fail"} {
                incr failures
                if {[list $bench $corner] ni $unfinished} {
                    lappend unfinished [list $bench $corner]
                }
            }
            set shown [expr {$value eq "" ? "none" : $value}]
            set seconds [expr {$cpu eq "" ? "unknown" : [format %.1f $cpu]}]
            lappend lines "| $corner | $bench | $conditions | $name | $figure | $shown | $limit | $result | $seconds |"
        }
    }
}
lappend lines "" [format "Total CPU time %.1f s (%.1f min) over %d runs." $total [expr {$total / 60.0}] \
    [expr {[llength $benches] * [llength $corners]}]]

# List what each failed run printed about itself
set notes {}
foreach run $unfinished {
    lassign $run bench corner
    if {[catch {open $out/$bench/$corner/sim.log} stream]} {
        lappend notes "- $bench at $corner: no sim log"
        continue
    }
    set printed [split [string trim [read $stream]] "\n"]
    close $stream
    set summary [lsearch -all -inline -glob $printed "$bench $corner*"]
    if {[llength $summary] == 0} {
        set summary [list "$bench $corner: [lindex $printed end]"]
    }
    foreach line $summary {
        lappend notes "- $line"
    }
}
if {[llength $notes] > 0} {
    lappend lines "" "Runs with a failed row, as the sim summarised them:" "" {*}$notes
}

# Write and print the table
set stream [open $out/table.md w]
puts $stream [join $lines "\n"]
close $stream
puts ""
puts [join $lines "\n"]
puts ""
puts "crossings: $failures failed rows; table in $out/table.md"
exit [expr {$failures > 0}]
