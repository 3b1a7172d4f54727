# Comparator measurement tests

source [file join $root scripts comparator.tcl]
set comparator_scratch [file join $root build tests comparator]
file delete -force $comparator_scratch
file mkdir $comparator_scratch

# Build a comparator run with one 400 ns cycle for each evaluation
# An evaluation is {input held_high held_low delay_ns q_high fast ?q_ns?}, with an empty delay where VALID
# stays low. CLKC crosses VDD/2 at 50 ns and 350 ns into its cycle, and VALID at 50 ns plus the delay.
# With q_ns, Q starts the cycle at the other level and crosses VDD/2 at 50 ns plus q_ns.
proc comparator_run {evaluations {clock_falls 1}} {
    set supply 1.0
    set period 400e-9
    set common 0.5
    set names {time v(vdd) v(fast) v(clkc) v(valid) v(q) v(top_hp) v(top_hn) v(top_lp) v(top_ln) \
        v(inp_source) v(inn_source)}
    set table [dict create]
    foreach name $names {
        dict set table $name {}
    }
    set count [llength $evaluations]
    for {set index 0} {$index <= 400 * $count} {incr index} {
        set time [expr {$index * 1e-9}]
        set which [expr {min($index / 400, $count - 1)}]
        set local [expr {$time - $which * $period}]
        lassign [lindex $evaluations $which] input high low delay q_high fast q_ns
        set clock [expr {[comparator_ramp $local 50e-9] - ($clock_falls ? [comparator_ramp $local 350e-9] : 0)}]
        set valid 0.0
        if {$delay ne ""} {
            set valid [expr {max(0.0, [comparator_ramp $local [expr {50e-9 + $delay * 1e-9}]] - [comparator_ramp $local 350e-9])}]
        }
        dict lappend table time $time
        dict lappend table v(vdd) $supply
        dict lappend table v(fast) [expr {$fast ? $supply : 0.0}]
        dict lappend table v(clkc) [expr {$clock * $supply}]
        dict lappend table v(valid) [expr {$valid * $supply}]
        set q [expr {$q_high ? 1.0 : 0.0}]
        if {$q_ns ne ""} {
            set moved [comparator_ramp $local [expr {50e-9 + $q_ns * 1e-9}]]
            set q [expr {$q_high ? $moved : 1.0 - $moved}]
        }
        dict lappend table v(q) [expr {$q * $supply}]
        dict lappend table v(top_hp) [expr {$common + 0.25 + $high / 2}]
        dict lappend table v(top_hn) [expr {$common + 0.25 - $high / 2}]
        dict lappend table v(top_lp) [expr {$common - 0.25 + $low / 2}]
        dict lappend table v(top_ln) [expr {$common - 0.25 - $low / 2}]
        dict lappend table v(inp_source) [expr {$common + $input / 2}]
        dict lappend table v(inn_source) [expr {$common - $input / 2}]
    }
    return $table
}

# Cut a run short, as a bench that stops once a decision is known
proc comparator_cut {table until} {
    set times [dict get $table time]
    set last [expr {[lsearch -sorted -real -bisect $times $until]}]
    set result [dict create]
    dict for {name values} $table {
        dict set result $name [lrange $values 0 $last]
    }
    return $result
}

# Edge from 0 to 1 that crosses one half exactly at a given time
proc comparator_ramp {time at} {
    return [expr {min(1.0, max(0.0, ($time - $at + 1e-9) / 2e-9))}]
}

# Write a run as wrdata does
proc comparator_write {name table} {
    global comparator_scratch
    set channel [open [file join $comparator_scratch $name] w]
    puts $channel [join [dict keys $table] " "]
    set columns [dict values $table]
    set length [llength [lindex $columns 0]]
    for {set index 0} {$index < $length} {incr index} {
        set row {}
        foreach column $columns {
            lappend row [format %.10e [lindex $column $index]]
        }
        puts $channel [join $row " "]
    }
    close $channel
}

# Write a step table, one {kind input_v file window} a line
proc comparator_steps {name rows} {
    global comparator_scratch
    set path [file join $comparator_scratch $name]
    set channel [open $path w]
    puts $channel "kind input_v common_v file window"
    foreach row $rows {
        lassign $row kind input file window
        puts $channel "$kind $input 0.5 $file $window"
    }
    close $channel
    return $path
}

# Build a measured decision: kind, planned input, delay in ns or empty, Q high, and the held inputs
proc comparator_decision {kind input delay q_high {high ""} {low ""}} {
    if {$high eq ""} {
        set high $input
    }
    if {$low eq ""} {
        set low $input
    }
    set clock 1e-6
    set valid [expr {$delay eq "" ? "" : $clock + $delay * 1e-9}]
    return [dict create line 2 kind $kind input_v $input common_v 0.5 clock $clock end 2e-6 valid $valid \
        q [expr {$q_high ? 1.0 : 0.0}] level 0.5 fast [expr {$kind ne "lp"}] high $high low $low applied $input]
}

# Build the search steps of a bisection from its trials and outcomes (high, low or open)
proc comparator_search {pairs} {
    set result {}
    foreach {trial outcome} $pairs {
        lappend result [comparator_decision search $trial [expr {$outcome eq "open" ? "" : 5}] \
            [expr {$outcome eq "high"}]]
    }
    return $result
}

# Build the points of a residue sweep from residues and decisions (1, 0 or open)
proc comparator_sweep {pairs} {
    set result {}
    foreach {residue outcome} $pairs {
        lappend result [comparator_decision sweep $residue [expr {$outcome eq "open" ? "" : 5}] \
            [expr {$outcome eq "1"}]]
    }
    return $result
}

puts "== comparator step tables"
set table_path [file join $cases comparator_steps.txt]
set steps [comparator::read_steps $table_path]
expect "step rows read" [llength $steps] 4
expect "step kind read" [dict get [lindex $steps 2] kind] lp
expect "negative input keeps its sign" [dict get [lindex $steps 1] input_v] -0.004 1e-12
expect "window read" [dict get [lindex $steps 3] window] 4
expect "line numbers count the header" [dict get [lindex $steps 0] line] 2
expect_error "missing table fails" {comparator::read_steps [file join $cases absent_steps.txt]} "no step table*"
expect_error "missing column fails" {comparator::read_steps [file join $cases comparator_no_window.txt]} \
    "*has no column 'window'"
expect_error "garbled number fails" {comparator::read_steps [file join $cases comparator_garbled.txt]} \
    "*line 3: '-0.0O4' is not a number"
expect_error "short line fails" {comparator::read_steps [file join $cases comparator_ragged.txt]} \
    "*line 4 has 4 values, expected 5"
expect_error "unknown kind fails" {comparator::read_steps [comparator_steps unknown.txt {{slow 0.004 a.txt 1}}]} \
    "*unknown kind 'slow'"
expect_error "window zero fails" {comparator::read_steps [comparator_steps zero.txt {{fast 0.004 a.txt 0}}]} \
    "*not a positive count"
expect_error "header alone fails" {comparator::read_steps [comparator_steps empty.txt {}]} "*holds no steps"

puts "== comparator evaluations"
set run [comparator_run {{0.004 0.0039 0.0038 37.25 1 1} {-0.004 -0.0041 -0.0042 {} 0 0}}]
set found [comparator::windows $run]
expect "two evaluations found" [llength $found] 2
expect "CLKC rise interpolated" [dict get [lindex $found 0] clock] 50e-9 1e-15
expect "CLKC fall interpolated" [dict get [lindex $found 0] end] 350e-9 1e-15
expect "second evaluation starts a cycle later" [dict get [lindex $found 1] clock] 450e-9 1e-15
expect "VALID rise interpolated" [dict get [lindex $found 0] valid] 87.25e-9 1e-15
expect "no VALID rise gives none" [dict get [lindex $found 1] valid] ""
expect "held high copy" [dict get [lindex $found 0] high] 0.0039 1e-12
expect "held low copy" [dict get [lindex $found 0] low] 0.0038 1e-12
expect "held negative input" [dict get [lindex $found 1] low] -0.0042 1e-12
expect "applied input from the sources" [dict get [lindex $found 1] applied] -0.004 1e-12
expect "Q read before CLKC falls" [dict get [lindex $found 0] q] 1.0 1e-12
expect "FAST high read" [dict get [lindex $found 0] fast] 1
expect "FAST low read" [dict get [lindex $found 1] fast] 0
expect_error "an evaluation that never ends fails" {
    comparator::windows [comparator_run {{0.004 0.004 0.004 {} 1 1}} 0]
} "*never ends"

puts "== comparator evaluations ended after VALID"
set cut [comparator::windows [comparator_cut [comparator_run {{0.004 0.0039 0.0038 37.25 1 1}} 0] 110.5e-9]]
expect "a run cut after VALID gives one evaluation" [llength $cut] 1
expect "VALID rise of a cut run" [dict get [lindex $cut 0] valid] 87.25e-9 1e-15
expect "a cut run ends at its last point" [dict get [lindex $cut 0] end] 110e-9 1e-15
expect "Q high read at the last point" [dict get [lindex $cut 0] q] 1.0 1e-12
expect "held input of a cut run" [dict get [lindex $cut 0] low] 0.0038 1e-12
set cut [comparator::windows [comparator_cut [comparator_run {{-0.004 -0.004 -0.004 80 0 1}} 0] 140.5e-9]]
expect "VALID rise of a cut run, low Q" [dict get [lindex $cut 0] valid] 130e-9 1e-15
expect "Q low read at the last point" [dict get [lindex $cut 0] q] 0.0 1e-12
set cut [comparator::windows [comparator_cut [comparator_run {{0.004 0.004 0.004 30 1 1} {-0.004 -0.004 -0.004 20 0 1}}] 480.5e-9]]
expect "a cut run keeps its earlier evaluations" [dict get [lindex $cut 0] end] 350e-9 1e-15
expect "a cut run closes its last evaluation" [dict get [lindex $cut 1] valid] 470e-9 1e-15
set cut [comparator::windows [comparator_cut [comparator_run {{0.004 0.004 0.004 37.25 1 1}} 0] 95.5e-9]]
expect "a run cut 7.75 ns after VALID is kept" [dict get [lindex $cut 0] end] 95e-9 1e-15
expect_error "a run cut before Q follows fails" {
    comparator::windows [comparator_cut [comparator_run {{0.004 0.004 0.004 37.25 1 1}} 0] 90.5e-9]
} "*ends 2.75 ns after VALID rose*"
expect_error "a run cut before VALID fails" {
    comparator::windows [comparator_cut [comparator_run {{0.004 0.004 0.004 37.25 1 1}} 0] 80.5e-9]
} "*never ends"
expect_error "a run without VALID fails" {comparator::windows [dict remove $run v(valid)]} "*no column 'v(valid)'*"

puts "== comparator Q after VALID"
set late [comparator::windows [comparator_cut [comparator_run {{0.004 0.004 0.004 37.25 1 1 48.25}} 0] 150.5e-9]]
expect "Q's edge after VALID found" [dict get [lindex $late 0] settled] 98.25e-9 1e-15
expect "Q 11 ns after VALID times the decision" [dict get [comparator::judge [dict merge [lindex $late 0] \
    {line 2 kind fast input_v 0.004}]] ns] 48.25 1e-9
set late [comparator::windows [comparator_cut [comparator_run {{-0.004 -0.004 -0.004 37.25 0 1 48.25}} 0] 150.5e-9]]
expect "a falling Q after VALID times the decision" [comparator::took [lindex $late 0]] 48.25 1e-9
set early [comparator::windows [comparator_cut [comparator_run {{0.004 0.004 0.004 37.25 1 1 20}} 0] 150.5e-9]]
expect "Q before VALID leaves VALID's time" [comparator::took [lindex $early 0]] 37.25 1e-9
expect "a decision without a Q edge keeps VALID's time" \
    [comparator::took [lindex [comparator::windows [comparator_run {{0.004 0.004 0.004 37.25 1 1}}]] 0]] 37.25 1e-9
expect_error "Q still moving at the read point fails" {
    comparator::windows [comparator_cut [comparator_run {{0.004 0.004 0.004 37.25 1 1 60}} 0] 110.5e-9]
} "*Q is still moving*"

puts "== comparator delay"
set faster [comparator_decision fast 0.004 30 1]
set slower [comparator_decision fast -0.004 50 0]
expect "one decision timed" [dict get [comparator::judge $faster] ns] 30 1e-9
expect "slower sign, positive first" [dict get [comparator::delay [list $faster $slower] fast] ns] 50 1e-9
set faster [comparator_decision fast -0.004 30 0]
set slower [comparator_decision fast 0.004 50 1]
expect "slower sign, negative first" [dict get [comparator::delay [list $slower $faster] fast] ns] 50 1e-9
set mixed [list [comparator_decision fast 0.004 20 1] [comparator_decision fast -0.004 25 0] \
    [comparator_decision lp 0.004 200 1] [comparator_decision lp -0.004 150 0]]
expect "each strength timed apart, x4" [dict get [comparator::delay $mixed fast] ns] 25 1e-9
expect "each strength timed apart, x1" [dict get [comparator::delay $mixed lp] ns] 200 1e-9
set wrong [comparator::delay [list [comparator_decision fast 0.004 30 0] [comparator_decision fast -0.004 30 0]] fast]
expect "a wrong decision gives no delay" [dict exists $wrong ns] 0
expect "a wrong decision says why" [string match "*+4.00 mV left Q low*" [dict get $wrong why]] 1
set swapped [comparator::delay [list [comparator_decision fast 0.004 30 0 -0.004 -0.004] \
    [comparator_decision fast -0.004 30 1 0.004 0.004]] fast]
expect "a swapped overdrive gives no delay" [dict exists $swapped ns] 0
expect "a swapped overdrive says why" [string match "*held -4.00 mV*" [dict get $swapped why]] 1
set crossed [comparator::judge [comparator_decision fast 0.004 30 1 0.004 -0.004]]
expect "one copy swapped gives no delay" [string match "*low copy held -4.00 mV*" [dict get $crossed why]] 1
set small [comparator::judge [comparator_decision fast 0.004 30 1 0.002 0.004]]
expect "half the overdrive held gives no delay" [string match "*high copy held +2.00 mV*" [dict get $small why]] 1
set open [comparator::delay [list [comparator_decision fast 0.004 {} 1] [comparator_decision fast -0.004 30 0]] fast]
expect "an open decision gives no delay" [string match "*did not decide*" [dict get $open why]] 1
expect_error "one sign alone fails" {
    comparator::delay [list [comparator_decision fast 0.004 30 1] [comparator_decision fast 0.004 30 1]] fast
} "*need a positive and a negative step*"
expect_error "no overdrive fails" {comparator::judge [comparator_decision fast 0 30 1]} "*plans no overdrive"

puts "== comparator delay report"
comparator_write delay.txt [comparator_run {
    {0.004 0.004 0.004 12.5 1 1} {-0.004 -0.004 -0.004 17.75 0 1}
    {0.004 0.004 0.004 140 1 0} {-0.004 -0.004 -0.004 95 0 0}
}]
set delay_rows {{fast 0.004 delay.txt 1} {fast -0.004 delay.txt 2} {lp 0.004 delay.txt 3} {lp -0.004 delay.txt 4}}
set steps_path [comparator_steps delay_steps.txt $delay_rows]
set lines [printed {comparator::report_delay $steps_path}]
expect "x4 delay printed" [figure $lines fast_ns] 17.75 1e-3
expect "x1 delay printed" [figure $lines lp_ns] 140 1e-3
comparator_write delay_wrong.txt [comparator_run {
    {0.004 0.004 0.004 12.5 1 1} {-0.004 -0.004 -0.004 17.75 0 1}
    {0.004 0.004 0.004 140 0 0} {-0.004 -0.004 -0.004 95 0 0}
}]
set steps_path [comparator_steps delay_wrong_steps.txt \
    [string map {delay.txt delay_wrong.txt} $delay_rows]]
set lines [printed {comparator::report_delay $steps_path}]
expect "x4 delay kept beside a wrong x1 decision" [figure $lines fast_ns] 17.75 1e-3
expect "no x1 delay after a wrong decision" [figure $lines lp_ns] missing
expect "the missing figure says why" [llength [lsearch -all -glob $lines "no lp_ns: *"]] 1
expect_error "x1 steps timed with FAST high fail" {
    comparator::report_delay [comparator_steps delay_strength.txt {{fast 0.004 delay.txt 1} {fast -0.004 delay.txt 2}
        {lp 0.004 delay.txt 1} {lp -0.004 delay.txt 2}}]
} "*(lp) was evaluated with FAST high"
expect_error "a table that disagrees with the sources fails" {
    comparator::report_delay [comparator_steps delay_sign.txt {{fast -0.004 delay.txt 1} {fast 0.004 delay.txt 2}
        {lp 0.004 delay.txt 3} {lp -0.004 delay.txt 4}}]
} "*plans -4.0000 mV but the sources apply +4.0000 mV"
expect_error "a window beyond the run fails" {
    comparator::report_delay [comparator_steps delay_count.txt {{fast 0.004 delay.txt 5}}]
} "*has 4 evaluations, line 2 asks for number 5"
expect_error "a missing waveform fails" {
    comparator::report_delay [comparator_steps delay_absent.txt {{fast 0.004 absent.txt 1}}]
} "no waveform file*"

puts "== comparator common-mode sweep"
set rising [list [comparator_decision fast 0.004 10 1] [comparator_decision fast -0.004 40 0] \
    [comparator_decision fast 0.004 20 1]]
foreach decision $rising common {0.0 0.025 0.05} {
    lappend swept [dict set decision common_v $common]
}
set result [comparator::sweep_worst $swept]
expect "slowest step in the middle" [dict get $result ns] 40 1e-9
expect "common mode of the slowest step" [dict get $result common_v] 0.025 1e-12
set result [comparator::sweep_worst [lreverse $swept]]
expect "slowest step, reversed order" [dict get $result ns] 40 1e-9
set result [comparator::sweep_worst [list [lindex $swept 1] [lindex $swept 0] [lindex $swept 2]]]
expect "slowest step first" [dict get $result common_v] 0.025 1e-12
set result [comparator::sweep_worst [list [lindex $swept 0] [lindex $swept 2] [lindex $swept 1]]]
expect "slowest step last" [dict get $result ns] 40 1e-9
set missed [lreplace $swept 2 2 [dict set decision valid ""]]
set result [comparator::sweep_worst $missed]
expect "an open step is counted" [dict get $result missed] 1
expect "an open step gives no slowest delay" [dict exists $result ns] 0
expect_error "an empty sweep fails" {comparator::sweep_worst {}} "*no steps"

comparator_write sweep.txt [comparator_run {
    {0.004 0.004 0.004 8 1 1} {-0.004 -0.004 -0.004 31.5 0 1} {0.004 0.004 0.004 9 1 1}
}]
set steps_path [comparator_steps sweep_steps.txt {
    {fast 0.004 sweep.txt 1} {fast -0.004 sweep.txt 2} {fast 0.004 sweep.txt 3}
}]
set lines [printed {comparator::report_sweep $steps_path}]
expect "sweep slowest delay printed" [figure $lines fast_worst_ns] 31.5 1e-3
expect "sweep slowest common mode printed" [figure $lines fast_worst_cm] 0.5 1e-4
expect "sweep missed steps printed" [figure $lines missed_steps] 0
comparator_write sweep_open.txt [comparator_run {
    {0.004 0.004 0.004 8 1 1} {-0.004 -0.004 -0.004 {} 0 1} {0.004 0.004 0.004 9 1 1}
}]
set steps_path [comparator_steps sweep_open_steps.txt {
    {fast 0.004 sweep_open.txt 1} {fast -0.004 sweep_open.txt 2} {fast 0.004 sweep_open.txt 3}
}]
set lines [printed {comparator::report_sweep $steps_path}]
expect "no slowest delay with an open step" [figure $lines fast_worst_ns] missing
expect "open step counted in the report" [figure $lines missed_steps] 1
expect_error "a sweep of two strengths fails" {
    comparator::report_sweep [comparator_steps sweep_mixed.txt {{fast 0.004 sweep.txt 1} {lp -0.004 sweep.txt 2}}]
} "*one strength*"

puts "== comparator offset"
set result [comparator::offset [comparator_search {0 high -0.125 low -0.0625 low}]]
expect "negative offset from its bracket" [dict get $result v] -0.03125 1e-12
set result [comparator::offset [comparator_search {0 low 0.125 high 0.0625 high 0.03125 low}]]
expect "positive offset from its bracket" [dict get $result v] 0.046875 1e-12
set result [comparator::offset [comparator_search {0 high -0.125 low -0.0625 open}]]
expect "an open decision ends the search there" [dict get $result v] -0.0625 1e-12

# Bisect a comparator whose trip point is -1.7 mV, as the bench does
set lower -0.25
set upper 0.25
set pairs {}
for {set halving 0} {$halving < 11} {incr halving} {
    set trial [expr {($lower + $upper) / 2.0}]
    if {$trial > -0.0017} {
        lappend pairs $trial high
        set upper $trial
    } else {
        lappend pairs $trial low
        set lower $trial
    }
}
set result [comparator::offset [comparator_search $pairs]]
expect "offset of a full search within its last step" [dict get $result v] -0.0017 0.000123
set result [comparator::offset [comparator_search {0 low 0.125 high 0.0625 low 0.09375 low 0.109375 high 0.101562 high}]]
expect "trials printed to six digits keep their bracket" [dict get $result v] 0.097656 1e-6
set result [comparator::offset [comparator_search {0 high -0.125 high -0.1875 high}]]
expect "a one-sided search gives no offset" [dict exists $result v] 0
expect "a one-sided search says why" [string match "*beyond the searched range" [dict get $result why]] 1
expect_error "a trial off the middle fails" {
    comparator::offset [comparator_search {0 high -0.125 low -0.05 low}]
} "*not the middle of its bracket"
expect_error "a trial outside the bracket fails" {comparator::offset [comparator_search {0 high 0.1 low}]} \
    "*outside its bracket"
expect_error "a search after an open decision fails" {
    comparator::offset [comparator_search {0 open 0.125 high}]
} "*after an open decision"
expect_error "no search fails" {comparator::offset {}} "*no search steps"

puts "== comparator decision time at the offset"
set timings [list [comparator_decision timing 0.005 30 1] [comparator_decision timing -0.003 45 0]]
expect "slower side, positive first" [dict get [comparator::decide $timings 0.001] ns] 45 1e-9
expect "slower side, negative first" [dict get [comparator::decide [lreverse $timings] 0.001] ns] 45 1e-9
set timings [list [comparator_decision timing 0.005 60 1] [comparator_decision timing -0.003 45 0]]
expect "slower positive side" [dict get [comparator::decide $timings 0.001] ns] 60 1e-9
set result [comparator::decide [list [comparator_decision timing 0.005 30 0] \
    [comparator_decision timing -0.003 45 0]] 0.001]
expect "a wrong decision at the offset gives no time" [dict exists $result ns] 0
expect "a wrong decision names its side" [string match "*+4 mV left Q low*" [dict get $result why]] 1
set result [comparator::decide [list [comparator_decision timing 0.005 30 1] \
    [comparator_decision timing -0.003 {} 0]] 0.001]
expect "an open decision at the offset gives no time" [string match "*-4 mV did not decide*" [dict get $result why]] 1
expect_error "a step 8 mV from the offset fails" {
    comparator::decide [list [comparator_decision timing 0.009 30 1] [comparator_decision timing -0.003 30 0]] 0.001
} "*+8.000 mV from the offset*"
expect_error "two steps on one side fail" {
    comparator::decide [list [comparator_decision timing 0.005 30 1] [comparator_decision timing 0.005 30 1]] 0.001
} "*a step on each side*"

puts "== comparator thresholds"
set sweep_one {-0.02 0 -0.01 0 -0.001 0 0.001 1 0.01 1 0.02 1}
expect "one threshold" [dict get [comparator::thresholds [comparator_sweep $sweep_one]] count] 1
expect "one threshold, falling" [dict get [comparator::thresholds [comparator_sweep {-0.02 1 -0.01 1 0.01 0 0.02 0}]] count] 1
expect "two thresholds" [dict get [comparator::thresholds [comparator_sweep {-0.02 0 -0.01 1 0.01 0 0.02 0}]] count] 2
expect "three thresholds" [dict get [comparator::thresholds [comparator_sweep {-0.02 0 -0.01 1 0.01 0 0.02 1}]] count] 3
expect "no threshold" [dict get [comparator::thresholds [comparator_sweep {-0.02 1 0.02 1}]] count] 0
expect "points sorted by residue" \
    [dict get [comparator::thresholds [comparator_sweep {0.002 1 -0.002 0 0.004 1 -0.004 0}]] count] 1
expect "open points left out" \
    [dict get [comparator::thresholds [comparator_sweep {-0.02 0 -0.001 open 0.001 open 0.02 1}]] count] 1
set result [comparator::thresholds [comparator_sweep {-0.02 0 -0.01 open -0.001 open 0.001 open 0.02 1}]]
expect "three open points give no count" [dict exists $result count] 0
expect "three open points say why" [dict get $result why] "3 sweep points stayed open"
expect_error "a sweep of one point fails" {comparator::thresholds [comparator_sweep {0.01 1}]} "*needs two points*"

puts "== comparator mismatch report"
set rows {}
set index 0
foreach {trial q_high} {0 1 -0.125 0 -0.0625 0} {
    comparator_write search_$index.txt [comparator_run [list [list $trial 0 0 5 $q_high 1]]]
    lappend rows [list search $trial search_$index.txt 1]
    incr index
}
comparator_write timing_0.txt [comparator_run {{-0.02725 0 0 120 1 1}}]
comparator_write timing_1.txt [comparator_run {{-0.03525 0 0 260 0 1}}]
lappend rows {timing -0.02725 timing_0.txt 1} {timing -0.03525 timing_1.txt 1}
set swept {}
foreach residue {-0.004 -0.002 0.002 0.004} q_high {0 1 0 1} {
    lappend swept [list [expr {-0.03125 + $residue}] 0 0 5 $q_high 1]
}
comparator_write sweep_points.txt [comparator_run [concat {{-0.03125 0 0 5 1 1}} $swept]]
set window 2
foreach residue {-0.004 -0.002 0.002 0.004} {
    lappend rows [list sweep [expr {-0.03125 + $residue}] sweep_points.txt $window]
    incr window
}
set steps_path [comparator_steps mismatch_steps.txt $rows]
set lines [printed {comparator::report_mismatch $steps_path}]
expect "offset printed in mV" [figure $lines offset_mv] -31.25 1e-4
expect "decision time printed" [figure $lines decide_ns] 260 1e-3
expect "a 260 ns decision is not within 250 ns" [figure $lines within_250] 0
expect "thresholds printed" [figure $lines thresholds] 3
comparator_write timing_1.txt [comparator_run {{-0.03525 0 0 80 0 1}}]
set steps_path [comparator_steps mismatch_steps.txt [lrange $rows 0 4]]
set lines [printed {comparator::report_mismatch $steps_path}]
expect "a 120 ns decision is within 250 ns" [figure $lines within_250] 1
expect "no thresholds without a sweep" [figure $lines thresholds] missing
comparator_write search_0.txt [comparator_run {{0 0 0 5 0 1}}]
comparator_write search_1.txt [comparator_run {{0.125 0 0 5 0 1}}]
comparator_write search_2.txt [comparator_run {{0.1875 0 0 5 0 1}}]
set one_sided {{search 0 search_0.txt 1} {search 0.125 search_1.txt 1} {search 0.1875 search_2.txt 1}}
set steps_path [comparator_steps one_sided_steps.txt $one_sided]
set lines [printed {comparator::report_mismatch $steps_path}]
expect "no offset from a one-sided search" [figure $lines offset_mv] missing
expect "no decision time from a one-sided search" [figure $lines decide_ns] missing

# Stop every search and timing run 10 ns after VALID, as the bench does
set rows {}
set index 0
foreach {trial q_high} {0 1 -0.125 0 -0.0625 0} {
    comparator_write cut_search_$index.txt [comparator_cut [comparator_run [list [list $trial 0 0 5 $q_high 1]] 0] 65.5e-9]
    lappend rows [list search $trial cut_search_$index.txt 1]
    incr index
}
comparator_write cut_timing_0.txt [comparator_cut [comparator_run {{-0.02725 0 0 120 1 1}} 0] 180.5e-9]
comparator_write cut_timing_1.txt [comparator_cut [comparator_run {{-0.03525 0 0 260 0 1}} 0] 320.5e-9]
lappend rows {timing -0.02725 cut_timing_0.txt 1} {timing -0.03525 cut_timing_1.txt 1}
set steps_path [comparator_steps cut_steps.txt $rows]
set lines [printed {comparator::report_mismatch $steps_path}]
expect "offset from runs cut after VALID" [figure $lines offset_mv] -31.25 1e-4
expect "decision time from runs cut after VALID" [figure $lines decide_ns] 260 1e-3
comparator_write cut_timing_1.txt [comparator_cut [comparator_run {{-0.03525 0 0 260 0 1}} 0] 312.5e-9]
set lines [printed {catch {comparator::report_mismatch $steps_path} message}]
expect "a timing run cut before Q follows prints no figure" [figure $lines decide_ns] missing
expect "a timing run cut before Q follows says why" [string match "*before Q has followed" $message] 1

puts "== comparator post script"
set script [file join $root scripts comparator.tcl]
file mkdir [file join $comparator_scratch run]
file copy -force [file join $comparator_scratch delay.txt] [file join $comparator_scratch run delay.txt]
file copy -force [file join $comparator_scratch delay_steps.txt] [file join $comparator_scratch run cmp_delay_steps.txt]
set status [catch {exec tclsh $script cmp_delay [file join $comparator_scratch run]} output]
expect "post script passes a good run" $status 0
expect "post script prints the x1 delay" [figure [split $output "\n"] lp_ns] 140 1e-3
set status [catch {exec tclsh $script cmp_sweep [file join $comparator_scratch run]} output]
expect "post script fails without its table" $status 1
expect "post script prints no figure without its table" [regexp {\S+ = } $output] 0
file copy -force [file join $cases comparator_garbled.txt] [file join $comparator_scratch run cmp_delay_steps.txt]
set status [catch {exec tclsh $script cmp_delay [file join $comparator_scratch run]} output]
expect "post script fails on a garbled line" $status 1
expect "post script prints no figure on a garbled line" [regexp {\S+ = } $output] 0
file copy -force [file join $comparator_scratch delay.txt] [file join $comparator_scratch run delay.txt]
set channel [open [file join $comparator_scratch run cmp_delay_steps.txt] w]
puts $channel "kind input_v common_v file window\nfast 0.004 0.5 delay.txt 1\nfast -0.004 0.5 delay.txt 2"
close $channel
set status [catch {exec tclsh $script cmp_delay [file join $comparator_scratch run]} output]
expect "post script fails without the x1 steps" $status 1
expect "post script prints no x4 delay when it fails later" [regexp {\S+ = } $output] 0
comparator_write [file join run delay.txt] [dict remove [comparator_run {{0.004 0.004 0.004 12.5 1 1}}] v(q)]
set status [catch {exec tclsh $script cmp_delay [file join $comparator_scratch run]} output]
expect "post script fails on a waveform without Q" $status 1
expect "post script names the missing column" [string match "*no column 'v(q)'*" $output] 1
set status [catch {exec tclsh $script cmp_unknown [file join $comparator_scratch run]} output]
expect "post script refuses an unknown bench" $status 1
