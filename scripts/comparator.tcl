# Comparator delay, offset and threshold measurements

source [file join [file dirname [info script]] waveform.tcl]

namespace eval comparator {
    # A step table has a header line, then one line for each evaluation: its kind, the planned
    # differential input and common mode in volts, the waveform file that holds it, and which
    # CLKC pulse of that file it is, counted from 1. The waveforms are wrdata tables of these nodes.
    variable step_columns {kind input_v common_v file window}
    variable nodes {
        vdd v(vdd) fast v(fast) clkc v(clkc) valid v(valid) q v(q)
        top_hp v(top_hp) top_hn v(top_hn) top_lp v(top_lp) top_ln v(top_ln)
        source_p v(inp_source) source_n v(inn_source)
    }
    variable kinds {fast lp search timing sweep}

    # Every timed decision is 4 mV from the trip point
    variable overdrive 4e-3

    # A held input below this share of the planned one means the bench drove the wrong input
    variable held_share 0.9

    # The inputs are read this long before CLKC rises and Q this long before it falls
    variable guard 1e-9

    # Q read within this share of VDD from mid-supply is still moving, and no decision can be read
    variable q_moving 0.25

    # A run may end while CLKC is high, but only this long or more after VALID rose, so that Q
    # has followed. Q is then read at the last point.
    variable follow 5e-9

    # Step tables print inputs to six significant digits, so inputs are compared to 2 uV
    variable input_tolerance 2e-6

    # Sweep points next to the offset may stay open
    variable open_allowed 2

    # Half period of the fast clock
    variable budget_ns 250
}

# Read a step table: a header naming the columns, then one decision a line
proc comparator::read_steps {path} {
    variable step_columns
    variable kinds
    set numeric {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    if {![file readable $path]} {
        error "no step table $path"
    }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] "\n"]
    close $channel

    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    foreach name $step_columns {
        if {$name ni $names} {
            error "$path has no column '$name'"
        }
    }
    if {[llength $lines] < 2} {
        error "$path holds no steps"
    }

    set steps {}
    set row 1
    foreach line [lrange $lines 1 end] {
        incr row
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] != [llength $names]} {
            error "$path line $row has [llength $values] values, expected [llength $names]"
        }
        set step [dict create line $row]
        foreach name $step_columns {
            dict set step $name [lindex $values [lsearch -exact $names $name]]
        }
        if {[dict get $step kind] ni $kinds} {
            error "$path line $row: unknown kind '[dict get $step kind]'"
        }
        foreach name {input_v common_v} {
            if {![regexp $numeric [dict get $step $name]]} {
                error "$path line $row: '[dict get $step $name]' is not a number"
            }
        }
        set window [dict get $step window]
        if {![string is integer -strict $window] || $window < 1} {
            error "$path line $row: window '$window' is not a positive count"
        }
        lappend steps $step
    }
    return $steps
}

# Every evaluation in a waveform, from CLKC rising to CLKC falling or to the end of a run cut short
proc comparator::windows {table} {
    variable nodes
    variable guard
    variable follow
    variable q_moving
    set times [waveform::column $table time]
    foreach {name node} $nodes {
        set trace($name) [waveform::column $table $node]
    }
    set level [expr {[lindex $trace(vdd) end] / 2.0}]
    set rises [waveform::crossings $times $trace(clkc) $level rise]
    set falls [waveform::crossings $times $trace(clkc) $level fall]
    set valid_rises [waveform::crossings $times $trace(valid) $level rise]
    set q_edges [lsort -real [concat [waveform::crossings $times $trace(q) $level rise] \
        [waveform::crossings $times $trace(q) $level fall]]]

    set result {}
    foreach clock $rises {
        set end [waveform::first_between $falls $clock 1e99]
        if {$end ne ""} {
            set late [expr {$end - $guard}]
        } else {
            # Close an evaluation that the run ended after its decision
            set end [lindex $times end]
            set decided [waveform::first_between $valid_rises $clock $end]
            if {$decided eq ""} {
                error "the evaluation from [format %.4g $clock] s never ends"
            }
            if {$end - $decided < $follow} {
                error [format "the run ends %.3g ns after VALID rose at %.4g s, before Q has followed" \
                    [expr {($end - $decided) * 1e9}] $decided]
            }
            set late $end
        }

        # The latch can set Q some nanoseconds after VALID rises, so Q's last edge in the window
        # counts as the decision when it comes later
        set q_read [waveform::value_at $times $trace(q) $late]
        if {abs($q_read - $level) < $q_moving * 2 * $level} {
            error [format "Q is still moving at %.4g s, at %.3f V, where the evaluation from %.4g s is read" \
                $late $q_read $clock]
        }
        set settled ""
        foreach edge $q_edges {
            if {$edge > $clock && $edge <= $late} {
                set settled $edge
            }
        }

        set held [expr {$clock - $guard}]
        set high [expr {[waveform::value_at $times $trace(top_hp) $held] - [waveform::value_at $times $trace(top_hn) $held]}]
        set low [expr {[waveform::value_at $times $trace(top_lp) $held] - [waveform::value_at $times $trace(top_ln) $held]}]
        set applied [expr {[waveform::value_at $times $trace(source_p) $held] - [waveform::value_at $times $trace(source_n) $held]}]
        lappend result [dict create clock $clock end $end \
            valid [waveform::first_between $valid_rises $clock $late] \
            q $q_read settled $settled level $level \
            fast [expr {[waveform::value_at $times $trace(fast) $clock] > $level}] \
            high $high low $low applied $applied]
    }
    return $result
}

# Decision time in ns from CLKC's rise: VALID's rise, or Q's last edge in the window if that is later
proc comparator::took {decision} {
    set at [dict get $decision valid]
    if {[dict exists $decision settled] && [dict get $decision settled] ne ""} {
        set at [expr {max($at, [dict get $decision settled])}]
    }
    return [expr {($at - [dict get $decision clock]) * 1e9}]
}

# Attach to each step the evaluation that it names
proc comparator::measure {steps folder} {
    variable input_tolerance
    set result {}
    foreach step $steps {
        set name [dict get $step file]
        if {![info exists evaluations($name)]} {
            puts "reading $name"
            set evaluations($name) [comparator::windows [waveform::read_table [file join $folder $name]]]
        }
        set index [dict get $step window]
        set count [llength $evaluations($name)]
        if {$index > $count} {
            error "$name has $count evaluations, line [dict get $step line] asks for number $index"
        }
        set decision [dict merge $step [lindex $evaluations($name) [expr {$index - 1}]]]

        # Check the input against the sources
        set applied [dict get $decision applied]
        if {abs($applied - [dict get $step input_v]) > $input_tolerance} {
            error [format "line %d plans %+.4f mV but the sources apply %+.4f mV" [dict get $step line] \
                [expr {[dict get $step input_v] * 1e3}] [expr {$applied * 1e3}]]
        }

        # Check the strength
        set want_fast [expr {[dict get $step kind] ne "lp"}]
        if {[dict get $decision fast] != $want_fast} {
            error "line [dict get $step line] ([dict get $step kind]) was evaluated with FAST\
                [expr {$want_fast ? "low" : "high"}]"
        }
        lappend result $decision
    }
    return $result
}

# Decisions of one kind
proc comparator::of_kind {decisions kind} {
    set result {}
    foreach decision $decisions {
        if {[dict get $decision kind] eq $kind} {
            lappend result $decision
        }
    }
    return $result
}

# Delay in ns of a decision at a planned input, or the reason there is none
proc comparator::judge {decision} {
    variable held_share
    dict with decision {
        if {$input_v == 0} {
            error "line $line plans no overdrive"
        }
        set sign [expr {$input_v > 0 ? 1 : -1}]
        set planned [format %+.2f [expr {$input_v * 1e3}]]

        # Check both held inputs against the plan
        set least [expr {$held_share * abs($input_v)}]
        foreach copy {high low} held [list $high $low] {
            if {$held * $sign < $least} {
                return [dict create why [format "%s mV planned, the %s copy held %+.2f mV" $planned $copy \
                    [expr {$held * 1e3}]]]
            }
        }

        # Check the decision
        if {$valid eq ""} {
            return [dict create why "$planned mV did not decide in its window"]
        }
        set above [expr {$q > $level}]
        if {$above != ($sign > 0)} {
            return [dict create why "$planned mV left Q [expr {$above ? "high" : "low"}]"]
        }
        return [dict create ns [comparator::took $decision]]
    }
}

# Slower of the two signs of one strength
proc comparator::delay {decisions kind} {
    set chosen [comparator::of_kind $decisions $kind]
    set signs {}
    foreach decision $chosen {
        lappend signs [expr {[dict get $decision input_v] > 0 ? "+" : "-"}]
    }
    if {"+" ni $signs || "-" ni $signs} {
        error "the $kind stages need a positive and a negative step, the table has '[join $signs]'"
    }

    set delays {}
    set reasons {}
    foreach decision $chosen {
        set outcome [comparator::judge $decision]
        if {[dict exists $outcome why]} {
            lappend reasons [dict get $outcome why]
        } else {
            lappend delays [dict get $outcome ns]
            puts [format "%s %+.2f mV: %.3f ns" $kind [expr {[dict get $decision input_v] * 1e3}] \
                [dict get $outcome ns]]
        }
    }
    if {[llength $reasons] > 0} {
        return [dict create why [join $reasons ", "]]
    }
    return [dict create ns [waveform::max_of $delays]]
}

# Slowest step of a common-mode sweep and its common mode
proc comparator::sweep_worst {decisions} {
    if {[llength $decisions] == 0} {
        error "the sweep has no steps"
    }
    set missed 0
    set worst ""
    foreach decision $decisions {
        set outcome [comparator::judge $decision]
        set common [dict get $decision common_v]
        if {[dict exists $outcome why]} {
            incr missed
            puts [format "common mode %.4f V: %s" $common [dict get $outcome why]]
            continue
        }
        set took [dict get $outcome ns]
        puts [format "common mode %.4f V, %+.2f mV: %.3f ns" $common [expr {[dict get $decision input_v] * 1e3}] $took]
        if {$worst eq "" || $took > $worst} {
            set worst $took
            set worst_common $common
        }
    }
    if {$missed > 0} {
        return [dict create missed $missed]
    }
    return [dict create missed 0 ns $worst common_v $worst_common]
}

# Offset from the final bracket of the bisection
proc comparator::offset {searches} {
    variable input_tolerance
    if {[llength $searches] == 0} {
        error "the table has no search steps"
    }

    # Replay the search: Q high moves the upper end down, Q low the lower end up
    set lower ""
    set upper ""
    set closed 0
    foreach search $searches {
        dict with search {
            if {$closed} {
                error "line $line continues the search after an open decision"
            }
            if {($lower ne "" && $input_v <= $lower) || ($upper ne "" && $input_v >= $upper)} {
                error "line $line tries $input_v V outside its bracket"
            }
            if {$lower ne "" && $upper ne "" && abs($input_v - ($lower + $upper) / 2.0) > $input_tolerance} {
                error "line $line tries $input_v V, not the middle of its bracket"
            }
            if {$valid eq ""} {
                puts [format "search %+.4f mV: open, so the offset lies here" [expr {$input_v * 1e3}]]
                set lower $input_v
                set upper $input_v
                set closed 1
            } elseif {$q > $level} {
                puts [format "search %+.4f mV: Q high" [expr {$input_v * 1e3}]]
                set upper $input_v
            } else {
                puts [format "search %+.4f mV: Q low" [expr {$input_v * 1e3}]]
                set lower $input_v
            }
        }
    }
    if {$lower eq "" || $upper eq ""} {
        return [dict create why "every search step decided the same way, so the offset lies beyond the searched range"]
    }
    return [dict create v [expr {($lower + $upper) / 2.0}]]
}

# Slower decision at 4 mV either side of the offset
proc comparator::decide {timings offset} {
    variable overdrive
    variable input_tolerance
    set signs {}
    set delays {}
    set reasons {}
    foreach timing $timings {
        dict with timing {
            set beyond [expr {$input_v - $offset}]
            if {abs(abs($beyond) - $overdrive) > 2 * $input_tolerance} {
                error [format "line %d is %+.3f mV from the offset, not 4 mV" $line [expr {$beyond * 1e3}]]
            }
            set side [expr {$beyond > 0 ? "+" : "-"}]
            lappend signs $side
            if {$valid eq ""} {
                lappend reasons "offset ${side}4 mV did not decide in its window"
                continue
            }
            set above [expr {$q > $level}]
            if {$above != ($beyond > 0)} {
                lappend reasons "offset ${side}4 mV left Q [expr {$above ? "high" : "low"}]"
                continue
            }
            set took [comparator::took $timing]
            puts [format "offset %s4 mV: %.3f ns" $side $took]
            lappend delays $took
        }
    }
    if {"+" ni $signs || "-" ni $signs} {
        error "timing needs a step on each side of the offset, the table has '[join $signs]'"
    }
    if {[llength $reasons] > 0} {
        return [dict create why [join $reasons ", "]]
    }
    return [dict create ns [waveform::max_of $delays]]
}

# Sign changes of the decision along the residue sweep
proc comparator::thresholds {sweeps} {
    variable open_allowed
    if {[llength $sweeps] < 2} {
        error "the residue sweep needs two points, the table has [llength $sweeps]"
    }

    # Sort by residue, keeping the table's order for equal inputs
    set keyed {}
    foreach point $sweeps {
        lappend keyed [list [dict get $point input_v] $point]
    }

    set open 0
    set changes 0
    set previous ""
    set pattern ""
    foreach pair [lsort -real -index 0 $keyed] {
        set point [lindex $pair 1]
        if {[dict get $point valid] eq ""} {
            incr open
            append pattern "."
            continue
        }
        set decision [expr {[dict get $point q] > [dict get $point level]}]
        append pattern $decision
        if {$previous ne "" && $decision != $previous} {
            incr changes
        }
        set previous $decision
    }
    puts "decisions by rising residue (. open): $pattern"
    if {$open > $open_allowed} {
        return [dict create why "$open sweep points stayed open"]
    }
    return [dict create count $changes]
}

# Print the delay bench's figures
proc comparator::report_delay {path} {
    set decisions [comparator::measure [comparator::read_steps $path] [file dirname $path]]
    set lines {}
    foreach kind {fast lp} name {x4 x1} {
        set result [comparator::delay $decisions $kind]
        if {[dict exists $result why]} {
            lappend lines "no ${kind}_ns: the $name stages did not decide both signs correctly ([dict get $result why])"
        } else {
            lappend lines [format "%s_ns = %.4f" $kind [dict get $result ns]]
        }
    }
    comparator::emit $lines
}

# Print the sweep bench's figures
proc comparator::report_sweep {path} {
    set steps [comparator::read_steps $path]
    set kind [dict get [lindex $steps 0] kind]
    if {$kind ni {fast lp} || [llength [comparator::of_kind $steps $kind]] != [llength $steps]} {
        error "a sweep runs one strength, fast or lp, on every line"
    }
    set result [comparator::sweep_worst [comparator::measure $steps [file dirname $path]]]
    set lines [list "missed_steps = [dict get $result missed]"]
    if {[dict get $result missed] > 0} {
        lappend lines "no ${kind}_worst_ns: [dict get $result missed] steps missed their window or decided wrong"
    } else {
        lappend lines [format "%s_worst_ns = %.4f" $kind [dict get $result ns]]
        lappend lines [format "%s_worst_cm = %.4f" $kind [dict get $result common_v]]
    }
    comparator::emit $lines
}

# Print the mismatch bench's figures
proc comparator::report_mismatch {path} {
    variable budget_ns
    set decisions [comparator::measure [comparator::read_steps $path] [file dirname $path]]
    set offset [comparator::offset [comparator::of_kind $decisions search]]
    if {[dict exists $offset why]} {
        comparator::emit [list "no offset_mv, decide_ns or thresholds: [dict get $offset why]"]
        return
    }
    set offset_v [dict get $offset v]
    set lines [list [format "offset_mv = %.4f" [expr {$offset_v * 1e3}]]]

    set decided [comparator::decide [comparator::of_kind $decisions timing] $offset_v]
    if {[dict exists $decided why]} {
        lappend lines "no decide_ns: [dict get $decided why]"
    } else {
        lappend lines [format "decide_ns = %.4f" [dict get $decided ns]]
        lappend lines "within_250 = [expr {[dict get $decided ns] < $budget_ns}]"
    }

    set sweeps [comparator::of_kind $decisions sweep]
    if {[llength $sweeps] == 0} {
        lappend lines "no residue sweep in this run"
    } else {
        set counted [comparator::thresholds $sweeps]
        if {[dict exists $counted why]} {
            lappend lines "no thresholds: [dict get $counted why]"
        } else {
            lappend lines "thresholds = [dict get $counted count]"
        }
    }
    comparator::emit $lines
}

# Print a report's lines once every figure is known, so that an error prints none
proc comparator::emit {lines} {
    foreach line $lines {
        puts $line
    }
}

# Run as a comparator bench's post script
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set bench [lindex $argv 0]
    if {$bench ni {cmp_delay cmp_sweep cmp_mismatch}} {
        puts stderr "usage: tclsh scripts/comparator.tcl cmp_delay|cmp_sweep|cmp_mismatch \[FOLDER\]"
        exit 2
    }
    if {[llength $argv] > 1} {
        set folder [lindex $argv 1]
    } elseif {[info exists env(SIGNOFF_DIR)]} {
        set folder $env(SIGNOFF_DIR)
    } else {
        puts stderr "SIGNOFF_DIR is not set and no folder was given"
        exit 2
    }
    set report [dict get {cmp_delay report_delay cmp_sweep report_sweep cmp_mismatch report_mismatch} $bench]
    if {[catch {comparator::$report [file join $folder ${bench}_steps.txt]} message]} {
        puts stderr "$bench: $message"
        exit 1
    }
}
