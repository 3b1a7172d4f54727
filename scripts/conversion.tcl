# Code error and decision times of whole-circuit runs

source [file join [file dirname [info script]] waveform.tcl]

namespace eval conversion {
    variable bits 8
    variable evaluations 8

    # Whole-circuit fixture nodes, as the benches write them
    variable fixture_nodes {
        vdd v(vdda) sample v(xadc.sample) clkc v(xadc.clkc) valid v(xadc.valid) dvalid v(dvalid)
        d7 v(dout7) d6 v(dout6) d5 v(dout5) d4 v(dout4) d3 v(dout3) d2 v(dout2) d1 v(dout1)
        d0 v(dout0) vinp v(vinp_src) vinn v(vinn_src) vref v(vref_src)
    }
}

# Give a bench's columns the names the analysis uses
proc conversion::from_fixture {table} {
    variable fixture_nodes
    set result [dict create time [waveform::column $table time]]
    dict for {name node} $fixture_nodes {
        dict set result $name [waveform::column $table $node]
    }
    foreach name [lsearch -all -inline -glob [dict keys $table] ox_*] {
        dict set result $name [dict get $table $name]
    }
    return $result
}

# Distance in LSB from an input to the ideal bin of a code
proc conversion::code_error {input lsb code} {
    variable bits
    set top [expr {(1 << $bits) - 1}]
    set half [expr {1 << ($bits - 1)}]
    if {$lsb <= 0} {
        error "LSB must be positive, not $lsb"
    }
    if {$code < 0 || $code > $top || $code != int($code)} {
        error "code $code is not a code of $bits bits"
    }

    # Bin of code k is (k - 128) to (k - 127) LSB, the end codes open outward
    set position [expr {double($input) / $lsb}]
    set low [expr {$code == 0 ? -1e99 : $code - $half}]
    set high [expr {$code == $top ? 1e99 : $code - $half + 1}]
    if {$position < $low} {
        return [expr {$low - $position}]
    }
    if {$position > $high} {
        return [expr {$position - $high}]
    }
    return 0.0
}

# Code an ideal quantizer gives
proc conversion::ideal_code {input lsb} {
    variable bits
    set top [expr {(1 << $bits) - 1}]
    set code [expr {int(floor(double($input) / $lsb)) + (1 << ($bits - 1))}]
    return [expr {min(max($code, 0), $top)}]
}

# Find every conversion in a run and its code, input and decision times
proc conversion::analyse {table} {
    variable bits
    variable evaluations
    set times [waveform::column $table time]
    set supply [waveform::column $table vdd]
    set level [expr {[lindex $supply end] / 2.0}]

    foreach name {sample clkc valid dvalid} {
        set values [waveform::column $table $name]
        set rise($name) [waveform::crossings $times $values $level rise]
        set fall($name) [waveform::crossings $times $values $level fall]
    }
    set positive [waveform::column $table vinp]
    set negative [waveform::column $table vinn]
    set reference [waveform::column $table vref]
    for {set bit 0} {$bit < $bits} {incr bit} {
        set dout($bit) [waveform::column $table d$bit]
    }

    set result {}
    foreach handoff $rise(dvalid) {
        # Sampling instant is the last sampler turn-off before the hand-off
        set sampled ""
        foreach time $fall(sample) {
            if {$time < $handoff} {
                set sampled $time
            }
        }
        if {$sampled eq ""} {
            error "hand-off at $handoff s follows no sample"
        }

        # Time each evaluation from CLKC rising to VALID rising
        set decisions {}
        set unresolved 0
        set starts {}
        foreach start $rise(clkc) {
            if {$start > $sampled && $start < $handoff} {
                lappend starts $start
            }
        }
        if {[llength $starts] != $evaluations} {
            error "conversion ending at $handoff s has [llength $starts] evaluations, not $evaluations"
        }
        foreach start $starts {
            set stop [waveform::first_between $fall(clkc) $start 1e99]
            if {$stop eq ""} {
                error "evaluation starting at $start s never ends"
            }
            set decided [waveform::first_between $rise(valid) $start $stop]
            if {$decided eq ""} {
                lappend decisions ""
                incr unresolved
            } else {
                lappend decisions [expr {$decided - $start}]
            }
        }

        # Read the code while DVALID is high
        set ending [waveform::first_between $fall(dvalid) $handoff 1e99]
        if {$ending eq ""} {
            set ending [lindex $times end]
        }
        set middle [expr {($handoff + $ending) / 2.0}]
        set code 0
        for {set bit 0} {$bit < $bits} {incr bit} {
            if {[waveform::value_at $times $dout($bit) $middle] > $level} {
                incr code [expr {1 << $bit}]
            }
        }

        set input [expr {[waveform::value_at $times $positive $sampled] - [waveform::value_at $times $negative $sampled]}]
        set lsb [expr {2.0 * [waveform::value_at $times $reference $sampled] / (1 << $bits)}]
        set entry [dict create sampled $sampled handoff $handoff code $code input $input lsb $lsb \
            decisions $decisions unresolved $unresolved]
        if {$unresolved <= 1} {
            dict set entry error [conversion::code_error $input $lsb $code]
        }
        lappend result $entry
    }
    return $result
}

# Largest gate-source or gate-drain voltage over every ox_ column
proc conversion::oxide_max {table} {
    set names [lsearch -all -inline -glob [dict keys $table] ox_*]
    if {[llength $names] == 0} {
        error "waveform has no ox_ columns"
    }
    set largest 0.0
    foreach name $names {
        foreach value [dict get $table $name] {
            set largest [expr {max($largest, abs($value))}]
        }
    }
    return $largest
}

# Print a run's conversions and figures
proc conversion::report {table {oxide 0}} {
    set conversions [conversion::analyse $table]
    if {[llength $conversions] == 0} {
        error "the run holds no finished conversion"
    }

    set errors {}
    set slowest {}
    set worst_unresolved 0
    set unmeasured 0
    set index 0
    foreach entry $conversions {
        incr index
        dict with entry {
            set times_ns {}
            foreach decision $decisions {
                if {$decision eq ""} {
                    lappend times_ns "unresolved"
                } else {
                    lappend times_ns [format %.1f [expr {$decision * 1e9}]]
                    lappend slowest [expr {$decision * 1e9}]
                }
            }
            set ideal [conversion::ideal_code $input $lsb]
            set worst_unresolved [expr {max($worst_unresolved, $unresolved)}]
            puts [format "conversion %d sampled at %.3f us: input %+.5f V (%+.2f LSB), code %d, ideal %d" \
                $index [expr {$sampled * 1e6}] $input [expr {$input / $lsb}] $code $ideal]
            puts "  decision times in ns, bit 7 first: $times_ns"
            if {[dict exists $entry error]} {
                puts [format "  code error %.3f LSB" $error]
                lappend errors $error
            } else {
                puts "  $unresolved decisions unresolved, so no code error is given"
                incr unmeasured
            }
        }
    }

    puts "conversions = [llength $conversions]"
    puts "unresolved = $worst_unresolved"
    if {[llength $slowest] > 0} {
        puts [format "decide_max_ns = %.2f" [waveform::max_of $slowest]]
    }
    if {$unmeasured == 0} {
        puts [format "code_error_lsb = %.4f" [waveform::max_of $errors]]
    } else {
        puts "code error not given: $unmeasured conversions left more than one decision unresolved"
    }
    if {$oxide} {
        puts [format "oxide_max_v = %.4f" [conversion::oxide_max $table]]
    }
}

# Run as a bench's post script
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 1} {
        puts stderr "usage: tclsh scripts/conversion.tcl BENCH \[FILE\]"
        exit 2
    }
    set bench [lindex $argv 0]
    if {[catch {
        set table [waveform::read_table [waveform::input_path [lrange $argv 1 end] $bench.txt]]
        conversion::report [conversion::from_fixture $table] [expr {$bench eq "convert"}]
    } message]} {
        puts stderr "conversion: $message"
        exit 1
    }
}
