# Unit tests of the measurement scripts

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases]
source [file join $root scripts conversion.tcl]
source [file join $root scripts power.tcl]
source [file join $root scripts settle.tcl]

set passed 0
set failed 0
set failures {}

# Compare a result with a known answer
proc expect {name actual expected {tolerance 0}} {
    global passed failed failures
    if {[string is double -strict $expected] && [string is double -strict $actual]} {
        set good [expr {abs($actual - $expected) <= $tolerance}]
    } else {
        set good [expr {$actual eq $expected}]
    }
    if {$good} {
        incr passed
        puts "pass  $name"
    } else {
        incr failed
        lappend failures $name
        puts "FAIL  $name: got '$actual', expected '$expected'"
    }
}

# Require a script to fail with a message that matches a pattern
proc expect_error {name script pattern} {
    global passed failed failures
    if {[catch {uplevel 1 $script} message]} {
        if {[string match $pattern $message]} {
            incr passed
            puts "pass  $name"
            return
        }
        set outcome "failed with '$message'"
    } else {
        set outcome "did not fail"
    }
    incr failed
    lappend failures $name
    puts "FAIL  $name: $outcome, expected an error like '$pattern'"
}

# Capture what a script prints
proc printed {script} {
    set lines {}
    rename ::puts ::original_puts
    proc ::puts {args} {
        upvar #0 captured_lines lines
        lappend lines [lindex $args end]
    }
    global captured_lines
    set captured_lines {}
    set status [catch {uplevel 1 $script} message]
    rename ::puts {}
    rename ::original_puts ::puts
    if {$status} {
        error $message
    }
    return $captured_lines
}

# Pick the number after 'name = ' in printed lines
proc figure {lines name} {
    foreach line $lines {
        if {[regexp "^$name = (\\S+)\$" $line -> value]} {
            return $value
        }
    }
    return "missing"
}

puts "== waveform reading"
set ramp [waveform::read_table [file join $cases ramp.txt]]
expect "read four samples" [llength [waveform::column $ramp clk]] 4
expect "read last value" [lindex [waveform::column $ramp clk] end] 0.0
expect_error "missing file fails" {waveform::read_table [file join $cases absent.txt]} "no waveform file*"
expect_error "garbled number fails" {waveform::read_table [file join $cases garbled.txt]} "*is not a number"
expect_error "short row fails" {waveform::read_table [file join $cases ragged.txt]} "*has 2 values, expected 3"
expect_error "single sample fails" {waveform::read_table [file join $cases short.txt]} "*fewer than two samples"
expect_error "time running backwards fails" {waveform::read_table [file join $cases backwards.txt]} "*time runs backwards"
expect_error "first column not time fails" {waveform::read_table [file join $cases no_time.txt]} "*time column"
expect_error "missing column fails" {waveform::column $ramp valid} "waveform has no column 'valid'*"

expect "input path from the argument" [waveform::input_path {given.txt} run.txt] given.txt
set saved_dir [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : ""}]
set env(SIGNOFF_DIR) /runs/one
expect "input path from the run folder" [waveform::input_path {} run.txt] /runs/one/run.txt
unset env(SIGNOFF_DIR)
expect_error "input path with neither fails" {waveform::input_path {} run.txt} "SIGNOFF_DIR is not set*"
if {$saved_dir ne ""} {
    set env(SIGNOFF_DIR) $saved_dir
}

puts "== crossings and averages"
set times {0 1 2 3 4}
set values {0 1 2 1 0}
expect "rising crossing interpolated" [waveform::crossings $times $values 1.5 rise] 1.5 1e-12
expect "falling crossing interpolated" [waveform::crossings $times $values 1.5 fall] 2.5 1e-12
expect "no rise above the peak" [llength [waveform::crossings $times $values 2.5 rise]] 0
expect_error "unknown direction fails" {waveform::crossings $times $values 1 up} "*rise or fall*"
expect "value between samples" [waveform::value_at $times $values 2.25] 1.75 1e-12
expect_error "value outside the run fails" {waveform::value_at $times $values 5} "*outside the waveform*"
expect "average of a triangle" [waveform::average $times $values 0 4] 1.0 1e-12
expect "average of a part" [waveform::average $times $values 0.5 1.5] 1.0 1e-12
expect "average of a rising part" [waveform::average $times $values 0 1] 0.5 1e-12
expect_error "empty window fails" {waveform::average $times $values 2 2} "*window is empty*"
expect "largest, ascending" [waveform::max_of {1 3}] 3
expect "largest, descending" [waveform::max_of {3 1}] 3
expect "largest of negatives" [waveform::max_of {-4 -2}] -2
expect_error "largest of nothing fails" {waveform::max_of {}} "no values*"

puts "== code error"
set lsb [expr {1.0 / 256}]
expect "input inside its bin" [conversion::code_error [expr {0.3 * $lsb}] $lsb 128] 0.0 1e-9
expect "one code low" [conversion::code_error [expr {0.3 * $lsb}] $lsb 127] 0.3 1e-9
expect "one code high" [conversion::code_error [expr {0.3 * $lsb}] $lsb 129] 0.7 1e-9
expect "negative input inside its bin" [conversion::code_error [expr {-0.3 * $lsb}] $lsb 127] 0.0 1e-9
expect "negative input one code high" [conversion::code_error [expr {-0.3 * $lsb}] $lsb 128] 0.3 1e-9
expect "input on a transition, code above" [conversion::code_error 0.0 $lsb 128] 0.0 1e-9
expect "input on a transition, code below" [conversion::code_error 0.0 $lsb 127] 0.0 1e-9
expect "error scales with the LSB" [conversion::code_error [expr {0.3 * $lsb}] [expr {2 * $lsb}] 130] 1.85 1e-9
expect "far code" [conversion::code_error [expr {100.5 * $lsb}] $lsb 200] 27.5 1e-9
expect "code 0 open below" [conversion::code_error [expr {-140 * $lsb}] $lsb 0] 0.0 1e-9
expect "code 255 open above" [conversion::code_error [expr {140 * $lsb}] $lsb 255] 0.0 1e-9
expect_error "code out of range fails" {conversion::code_error 0 $lsb 256} "*not a code*"
expect_error "zero LSB fails" {conversion::code_error 0 0 128} "LSB must be positive*"
expect "ideal code of a positive input" [conversion::ideal_code [expr {0.3 * $lsb}] $lsb] 128
expect "ideal code of a negative input" [conversion::ideal_code [expr {-0.3 * $lsb}] $lsb] 127
expect "ideal code saturates" [conversion::ideal_code 1.0 $lsb] 255

# Build a synthetic run with known codes, inputs and decision times
proc synthetic_run {conversions} {
    set supply 1.0
    set step 1e-9
    set period 500e-9
    set table [dict create]
    foreach name {time vdd sample clkc valid dvalid vinp vinn vref d7 d6 d5 d4 d3 d2 d1 d0} {
        dict set table $name {}
    }
    set start 0.0
    set previous 0.1
    foreach conversion $conversions {
        lassign $conversion input code delays
        set steps [expr {int(round(10 * $period / $step))}]
        for {set index 0} {$index < $steps} {incr index} {
            set time [expr {$start + $index * $step}]
            set local [expr {$index * $step}]
            set cycle [expr {int($local / $period)}]
            set phase [expr {$local - $cycle * $period}]
            set low_half [expr {$phase >= $period / 2}]
            set sample [expr {$cycle == 0 ? $supply : 0.0}]
            set evaluate [expr {$cycle >= 1 && $cycle <= 8 && $low_half}]
            set clkc [expr {$evaluate ? $supply : 0.0}]
            set valid 0.0
            if {$evaluate} {
                set delay [lindex $delays [expr {$cycle - 1}]]
                if {$delay ne "" && $phase - $period / 2 >= $delay} {
                    set valid $supply
                }
            }
            set dvalid [expr {$cycle == 9 ? $supply : 0.0}]
            dict lappend table time $time
            dict lappend table vdd $supply
            dict lappend table sample $sample
            dict lappend table clkc $clkc
            dict lappend table valid $valid
            dict lappend table dvalid $dvalid
            set applied [expr {$cycle == 0 && $phase < $period / 2 ? $previous : $input}]
            dict lappend table vinp [expr {0.55 + $applied / 2}]
            dict lappend table vinn [expr {0.55 - $applied / 2}]
            dict lappend table vref 0.5
            for {set bit 0} {$bit < 8} {incr bit} {
                set level [expr {$cycle == 9 && ($code >> $bit) & 1 ? $supply : 0.0}]
                dict lappend table d$bit $level
            }
        }
        set start [expr {$start + 10 * $period}]
        set previous $input
    }
    return $table
}

puts "== conversion analysis"
set fast {40e-9 41e-9 42e-9 43e-9 44e-9 45e-9 46e-9 120e-9}
set run [synthetic_run [list [list [expr {0.3 * $lsb}] 129 $fast] [list [expr {-0.3 * $lsb}] 127 $fast]]]
set found [conversion::analyse $run]
expect "two conversions found" [llength $found] 2
expect "first code read" [dict get [lindex $found 0] code] 129
expect "second code read" [dict get [lindex $found 1] code] 127
expect "input taken at the sampling instant" [dict get [lindex $found 0] input] [expr {0.3 * $lsb}] 1e-9
expect "negative input keeps its sign" [dict get [lindex $found 1] input] [expr {-0.3 * $lsb}] 1e-9
expect "LSB from VREF" [dict get [lindex $found 0] lsb] $lsb 1e-12
expect "first decision time" [lindex [dict get [lindex $found 0] decisions] 0] 40e-9 1.5e-9
expect "last decision time" [lindex [dict get [lindex $found 0] decisions] 7] 120e-9 1.5e-9
expect "code one high has its error" [dict get [lindex $found 0] error] 0.7 1e-6
expect "code in its bin has none" [dict get [lindex $found 1] error] 0.0 1e-6

set one_open {40e-9 {} 42e-9 43e-9 44e-9 45e-9 46e-9 47e-9}
set two_open {40e-9 {} {} 43e-9 44e-9 45e-9 46e-9 47e-9}
set found [conversion::analyse [synthetic_run [list [list 0.0 128 $one_open] [list 0.0 128 $two_open]]]]
expect "one unresolved decision counted" [dict get [lindex $found 0] unresolved] 1
expect "one unresolved decision keeps the error" [dict exists [lindex $found 0] error] 1
expect "two unresolved decisions counted" [dict get [lindex $found 1] unresolved] 2
expect "two unresolved decisions give no error" [dict exists [lindex $found 1] error] 0

puts "== conversion report"
set worse_first [synthetic_run [list [list [expr {0.3 * $lsb}] 130 $fast] [list [expr {0.3 * $lsb}] 128 $fast]]]
set worse_last [synthetic_run [list [list [expr {0.3 * $lsb}] 128 $fast] [list [expr {0.3 * $lsb}] 130 $fast]]]
expect "worst error, worse first" [figure [printed {conversion::report $worse_first}] code_error_lsb] 1.7 1e-3
expect "worst error, worse last" [figure [printed {conversion::report $worse_last}] code_error_lsb] 1.7 1e-3
expect "slowest decision" [figure [printed {conversion::report $worse_first}] decide_max_ns] 120 1.5
set lines [printed {conversion::report [synthetic_run [list [list 0.0 128 $fast] [list 0.0 128 $two_open]]]}]
expect "no figure with two unresolved" [figure $lines code_error_lsb] missing
expect "unresolved figure" [figure $lines unresolved] 2
expect_error "a run with no hand-off fails" {conversion::report [dict create time {0 1e-9} vdd {1 1} sample {0 0} \
    clkc {0 0} valid {0 0} dvalid {0 0} vinp {0 0} vinn {0 0} vref {0.5 0.5} d0 {0 0} d1 {0 0} d2 {0 0} \
    d3 {0 0} d4 {0 0} d5 {0 0} d6 {0 0} d7 {0 0}]} "*no finished conversion"
expect_error "a conversion with seven evaluations fails" {
    set short [synthetic_run [list [list 0.0 128 $fast]]]
    set cut [lmap time [dict get $short time] clkc [dict get $short clkc] {
        expr {$time > 4e-6 && $time < 4.5e-6 ? 0.0 : $clkc}
    }]
    dict set short clkc $cut
    conversion::analyse $short
} "*has 7 evaluations, not 8"

puts "== fixture columns"
set bench_table [dict create time {0 1} v(vdda) {1.1 1.1} v(xadc.sample) {0 1} v(xadc.clkc) {0 0} \
    v(xadc.valid) {0 0} v(dvalid) {0 0} v(dout7) {1 1} v(dout6) {0 0} v(dout5) {0 0} v(dout4) {0 0} \
    v(dout3) {0 0} v(dout2) {0 0} v(dout1) {0 0} v(dout0) {0 0} v(vinp_src) {0.6 0.6} \
    v(vinn_src) {0.5 0.5} v(vref_src) {0.5 0.5} ox_gate {1.2 1.3}]
set renamed [conversion::from_fixture $bench_table]
expect "fixture sampler node" [dict get $renamed sample] {0 1}
expect "fixture positive input" [dict get $renamed vinp] {0.6 0.6}
expect "fixture negative input" [dict get $renamed vinn] {0.5 0.5}
expect "fixture oxide column kept" [dict get $renamed ox_gate] {1.2 1.3}
expect_error "fixture without VALID fails" {conversion::from_fixture [dict remove $bench_table v(xadc.valid)]} \
    "*no column 'v(xadc.valid)'*"

puts "== oxide"
expect "oxide, larger first" [conversion::oxide_max [dict create time {0 1} ox_a {1.7 0.2} ox_b {0.1 -1.2}]] 1.7 1e-12
expect "oxide, larger last" [conversion::oxide_max [dict create time {0 1} ox_a {0.1 1.2} ox_b {0.3 -1.75}]] 1.75 1e-12
expect_error "oxide without columns fails" {conversion::oxide_max [dict create time {0 1}]} "*no ox_ columns"

# Build a power run with steady currents in each mode and known hand-offs
proc power_run {fast_current low_current reference_current switch handoffs {bias {0 0}} {wells 0} {supply 1.0}} {
    set table [dict create]
    foreach name {time vdd idd vrefsrc iref dvalid mode ibias iwells} {
        dict set table $name {}
    }
    for {set index 0} {$index <= 1000} {incr index} {
        set time [expr {$index * 1e-8}]
        set high 0.0
        foreach handoff $handoffs {
            if {$time >= $handoff && $time < $handoff + 0.2e-6} {
                set high $supply
            }
        }
        set low_power [expr {$time >= $switch}]
        dict lappend table time $time
        dict lappend table vdd $supply
        dict lappend table idd [expr {$low_power ? -$low_current : -$fast_current}]
        dict lappend table vrefsrc 0.5
        dict lappend table iref [expr {-$reference_current}]
        dict lappend table dvalid $high
        dict lappend table mode [expr {$low_power ? $supply : 0.0}]
        dict lappend table ibias [lindex $bias $low_power]
        dict lappend table iwells $wells
    }
    return $table
}

puts "== power"
set handoffs {0.5e-6 1.5e-6 2.5e-6 5.5e-6 6.5e-6 8.5e-6}
set result [power::by_mode [power_run 1e-6 0.1e-6 2e-6 3e-6 $handoffs]]
expect "fast supply and reference power add" [dict get $result fast_uw] 2.0 1e-6
expect "low-power supply and reference power add" [dict get $result lp_uw] 1.1 1e-6
expect "fast frames counted" [dict get $result fast_frames] 2
expect "low-power window is the last frame" [dict get $result lp_from] 6.5e-6 1e-8
set result [power::by_mode [power_run 0.1e-6 3e-6 0 3e-6 $handoffs]]
expect "fast power alone, lower first" [dict get $result fast_uw] 0.1 1e-6
expect "low-power power alone, higher last" [dict get $result lp_uw] 3.0 1e-6
set result [power::by_mode [power_run 0 0 4e-6 3e-6 $handoffs]]
expect "reference power counts at VREF" [dict get $result fast_uw] 2.0 1e-6
expect_error "one fast hand-off is not a frame" {power::by_mode [power_run 1e-6 0 0 1e-6 $handoffs]} \
    "*two fast-mode hand-offs*"
expect_error "a low-power frame needs three hand-offs" {
    power::by_mode [power_run 1e-6 0 0 7e-6 $handoffs]
} "*three low-power hand-offs*"
expect_error "power without a current column fails" {
    power::by_mode [dict remove [power_run 1e-6 0 0 3e-6 $handoffs] iref]
} "*no column 'iref'*"
set lines [printed {power::report [power_run 1e-6 0.1e-6 0 3e-6 $handoffs]}]
expect "fast figure printed" [figure $lines fast_uw] 1.0 1e-3
expect "low-power figure printed" [figure $lines lp_uw] 0.1 1e-3
set power_table [dict create time {0 1} v(vdda) {1.1 1.1} i(vdda) {-1e-6 -2e-6} v(vref_src) {0.5 0.5} \
    i(vref_src) {0 0} v(dvalid) {0 1} v(mode_src) {0 0} bias_current {3e-7 3e-7} wells_current {1e-8 2e-8}]
expect "power fixture supply current" [dict get [power::from_fixture $power_table] idd] {-1e-6 -2e-6}
expect_error "power fixture without DVALID fails" {power::from_fixture [dict remove $power_table v(dvalid)]} \
    "*no column 'v(dvalid)'*"
expect "power fixture wells current" [dict get [power::from_fixture $power_table] iwells] {1e-8 2e-8}

puts "== well bias power"
set run [power_run 1e-6 0.1e-6 0 3e-6 $handoffs {0.25e-6 0.05e-6}]
set shares [power::bias_by_mode $run [power::by_mode $run]]
expect "fast bias power" [dict get $shares bias_fast_uw] 0.25 1e-6
expect "low-power bias power" [dict get $shares bias_lp_uw] 0.05 1e-6
expect "fast bias share" [dict get $shares bias_fast_share] 0.25 1e-6
expect "low-power bias share" [dict get $shares bias_lp_share] 0.5 1e-6
set run [power_run 1e-6 0.1e-6 0 3e-6 $handoffs {0.02e-6 0.08e-6}]
set shares [power::bias_by_mode $run [power::by_mode $run]]
expect "bias share, lower first" [dict get $shares bias_fast_share] 0.02 1e-6
expect "bias share, higher last" [dict get $shares bias_lp_share] 0.8 1e-6
set run [power_run 1e-6 0.1e-6 0 3e-6 $handoffs {0 0} 0.04e-6]
set shares [power::bias_by_mode $run [power::by_mode $run]]
expect "wells current counts in both modes" [dict get $shares bias_lp_uw] 0.04 1e-6
set run [power_run 1e-6 0.1e-6 0 3e-6 $handoffs {0.03e-6 0.03e-6} 0.03e-6]
set shares [power::bias_by_mode $run [power::by_mode $run]]
expect "bias and wells currents add" [dict get $shares bias_lp_uw] 0.06 1e-6
set run [power_run 1e-6 0.1e-6 0 3e-6 $handoffs {0.25e-6 0.05e-6} 0 2.0]
set shares [power::bias_by_mode $run [power::by_mode $run]]
expect "bias power doubles with the supply" [dict get $shares bias_fast_uw] 0.5 1e-6
expect "bias share keeps with the supply" [dict get $shares bias_fast_share] 0.25 1e-6
expect_error "bias power without the bias column fails" {
    set run [dict remove [power_run 1e-6 0.1e-6 0 3e-6 $handoffs] ibias]
    power::bias_by_mode $run [power::by_mode $run]
} "*no column 'ibias'*"
expect_error "a share of no power fails" {
    set run [power_run 1e-6 0 0 3e-6 $handoffs]
    power::bias_by_mode $run [power::by_mode $run]
} "lp power is 0 uW*"
set lines [printed {power::report [power_run 1e-6 0.1e-6 0 3e-6 $handoffs {0.25e-6 0.05e-6}]}]
expect "fast bias figure printed" [figure $lines bias_fast_uw] 0.25 1e-3
expect "low-power share printed" [figure $lines bias_lp_share] 0.5 1e-3

puts "== power fixture cases"
set lines [printed {power::report [power::from_fixture [waveform::read_table [file join $cases power_frames.txt]]]}]
expect "case fast power" [figure $lines fast_uw] 2.4 1e-3
expect "case low-power power" [figure $lines lp_uw] 0.6 1e-3
expect "case fast bias power" [figure $lines bias_fast_uw] 0.48 1e-3
expect "case fast bias share" [figure $lines bias_fast_share] 0.2 1e-3
expect "case low-power bias power" [figure $lines bias_lp_uw] 0.3 1e-3
expect "case low-power bias share" [figure $lines bias_lp_share] 0.5 1e-3
expect_error "case without the bias current fails" {
    power::from_fixture [waveform::read_table [file join $cases power_no_bias.txt]]
} "*no column 'bias_current'*"
expect_error "garbled power case fails" {waveform::read_table [file join $cases power_garbled.txt]} \
    "*is not a number"

# Build a settle run whose plates settle to known errors after the sampler opens
proc settle_run {errors_mv} {
    lassign $errors_mv high_p high_n low_p low_n
    set table [dict create]
    foreach name {time v(vdd) v(sample) v(inp_source) v(inn_source) v(xcore.top_hp) v(xcore.top_hn) \
            v(xcore.top_lp) v(xcore.top_ln)} {
        dict set table $name {}
    }
    for {set index 0} {$index <= 200} {incr index} {
        set time [expr {$index * 5e-9}]
        set sampling [expr {$time < 500e-9}]
        set offset [expr {$time < 520e-9 ? 5e-3 : 0.0}]
        dict lappend table time $time
        dict lappend table v(vdd) 1.0
        dict lappend table v(sample) [expr {$sampling ? 1.0 : 0.0}]
        dict lappend table v(inp_source) 0.8
        dict lappend table v(inn_source) 0.3
        dict lappend table v(xcore.top_hp) [expr {0.8 + $offset + $high_p * 1e-3}]
        dict lappend table v(xcore.top_hn) [expr {0.3 + $offset + $high_n * 1e-3}]
        dict lappend table v(xcore.top_lp) [expr {0.8 + $offset + $low_p * 1e-3}]
        dict lappend table v(xcore.top_ln) [expr {0.3 + $offset + $low_n * 1e-3}]
    }
    return $table
}

puts "== settle"
set errors [settle::errors_mv [settle_run {0.5 -1.5 0.25 1.0}]]
expect "high P error" [dict get $errors high_p] 0.5 1e-6
expect "high N error keeps its sign" [dict get $errors high_n] -1.5 1e-6
expect "low N error" [dict get $errors low_n] 1.0 1e-6
expect "largest error, negative first" [figure [printed {settle::report [settle_run {0.2 -1.5 0.25 1.0}]}] error_mv] \
    1.5 1e-3
expect "largest error, largest last" [figure [printed {settle::report [settle_run {0.2 0.3 0.25 1.25}]}] error_mv] \
    1.25 1e-3
set never_open [settle_run {0 0 0 0}]
dict set never_open v(sample) [lrepeat 201 1.0]
expect_error "a sampler that never opens fails" {settle::errors_mv $never_open} "the sampler never opens"
expect_error "a missing plate fails" {settle::errors_mv [dict remove [settle_run {0 0 0 0}] v(xcore.top_ln)]} \
    "*no column 'v(xcore.top_ln)'*"

# Comparator bench measurements
source [file join $root tests comparator_tests.tcl]

# Power-up bench measurements
source [file join $root tests powerup_tests.tcl]
source [file join $root tests model_tests.tcl]

# Ramp linearity measurements
source [file join $root tests linearity_tests.tcl]

puts "== SAR logic testbench"
set logic_status [catch {exec tclsh [file join $root tests logic run.tcl] 2>@1} logic_output]
foreach line [split $logic_output "\n"] {
    if {[regexp {passed, \d+ failed$} $line]} {
        puts "  testbench: $line"
    }
}
expect "SAR logic testbench passes" $logic_status 0

puts "$passed passed, $failed failed"
if {$failed > 0} {
    puts "failed: [join $failures {, }]"
    exit 1
}
