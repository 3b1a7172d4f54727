# Supply current, well bias and first code after power-up

source [file join [file dirname [info script]] conversion.tcl]

namespace eval powerup {
    # Length of each idle window, before reset release and at the end of the run
    variable window 5e-6

    # Power-up bench nodes and source currents beside the conversion fixture's
    variable fixture_nodes {
        idd i(vdda) reset v(rst_src) pwell v(xadc.xcore.pwell_bias) nwell v(xadc.xcore.nwell_bias)
    }
}

# Give the bench's columns the names the analysis uses
proc powerup::from_fixture {table} {
    variable fixture_nodes
    set result [conversion::from_fixture $table]
    dict for {name node} $fixture_nodes {
        dict set result $name [waveform::column $table $node]
    }
    return $result
}

# Find the end of the ramp, the reset release and the two idle windows
proc powerup::timeline {table window} {
    set times [waveform::column $table time]
    set supply [waveform::column $table vdd]
    set final [lindex $supply end]
    if {$final <= 0} {
        error "the supply ends at $final V"
    }
    set level [expr {$final / 2.0}]

    # Ramp ends at the first sample within 0.01% of the final supply
    set ramp_end ""
    foreach time $times value $supply {
        if {$value >= (1 - 1e-4) * $final} {
            set ramp_end $time
            break
        }
    }

    # Idle before release must lie wholly after the ramp
    set releases [waveform::crossings $times [waveform::column $table reset] $level rise]
    if {[llength $releases] != 1} {
        error "reset is released [llength $releases] times, expected once"
    }
    set release [lindex $releases 0]
    if {$release - $window < $ramp_end} {
        error [format "reset is released %.3f us after the ramp, within the %.3f us idle window" \
            [expr {($release - $ramp_end) * 1e6}] [expr {$window * 1e6}]]
    }

    # Idle at the end must follow the last hand-off
    set handoff_ends [waveform::crossings $times [waveform::column $table dvalid] $level fall]
    if {[llength $handoff_ends] == 0} {
        error "the run holds no finished hand-off"
    }
    set last_end [lindex $handoff_ends end]
    set stop [lindex $times end]
    if {$stop - $window < $last_end} {
        error [format "the run stops %.3f us after the last hand-off, within the %.3f us idle window" \
            [expr {($stop - $last_end) * 1e6}] [expr {$window * 1e6}]]
    }
    return [dict create ramp_end $ramp_end release $release last_end $last_end stop $stop \
        early_from [expr {$release - $window}] early_to $release late_from [expr {$stop - $window}] late_to $stop]
}

# Supply current in uA, positive when VDDA delivers it
proc powerup::supply_ua {table} {
    return [lmap current [waveform::column $table idd] {expr {-$current * 1e6}}]
}

# Idle currents before release and at the end, and the largest currents after the ramp
proc powerup::currents {table window} {
    set times [waveform::column $table time]
    set current [powerup::supply_ua $table]
    set span [powerup::timeline $table $window]
    dict with span {
        set early [waveform::average $times $current $early_from $early_to]
        set late [waveform::average $times $current $late_from $late_to]

        # Skip the ramp's last sample, which still carries its charging current
        set after_ramp {}
        set in_reset {}
        foreach time $times value $current {
            if {$time > $ramp_end} {
                lappend after_ramp $value
                if {$time < $release} {
                    lappend in_reset $value
                }
            }
        }
    }
    if {$late <= 0} {
        error "the late idle current is $late uA, so no ratio can be formed"
    }
    return [dict create idle_ua $early late_ua $late ratio [expr {$early / $late}] \
        peak_ua [waveform::max_of $after_ramp] peak_reset_ua [waveform::max_of $in_reset] span $span]
}

# Well bias at the first sampling instant against its late idle value
proc powerup::wells {table window sampled} {
    set times [waveform::column $table time]
    set span [powerup::timeline $table $window]
    set result [dict create]
    set largest 0.0
    foreach name {pwell nwell} {
        set values [waveform::column $table $name]
        set first [waveform::value_at $times $values $sampled]
        set late [waveform::average $times $values [dict get $span late_from] [dict get $span late_to]]
        set shift [expr {($first - $late) * 1e3}]
        dict set result $name [dict create first $first late $late shift_mv $shift]
        set largest [expr {max($largest, abs($shift))}]
    }
    dict set result shift_mv $largest
    return $result
}

# Print the idle, well and first conversion figures
proc powerup::report {table {window ""}} {
    if {$window eq ""} {
        set window $::powerup::window
    }

    puts "powerup: timing the ramp, release and idle windows"
    set measured [powerup::currents $table $window]
    set span [dict get $measured span]
    puts [format "  ramp ends at %.3f us, reset released at %.3f us, last hand-off ends at %.3f us" \
        [expr {[dict get $span ramp_end] * 1e6}] [expr {[dict get $span release] * 1e6}] \
        [expr {[dict get $span last_end] * 1e6}]]
    puts [format "  idle windows %.3f to %.3f us and %.3f to %.3f us" \
        [expr {[dict get $span early_from] * 1e6}] [expr {[dict get $span early_to] * 1e6}] \
        [expr {[dict get $span late_from] * 1e6}] [expr {[dict get $span late_to] * 1e6}]]

    puts "powerup: reading the conversions"
    set conversions [conversion::analyse $table]
    if {[llength $conversions] == 0} {
        error "the run holds no finished conversion"
    }
    set index 0
    foreach entry $conversions {
        incr index
        dict with entry {
            set ideal [conversion::ideal_code $input $lsb]
            set times_ns [lmap decision $decisions {
                expr {$decision eq "" ? "unresolved" : [format %.1f [expr {$decision * 1e9}]]}
            }]
            puts [format "  conversion %d sampled at %.3f us: input %+.5f V (%+.2f LSB), code %d, ideal %d" \
                $index [expr {$sampled * 1e6}] $input [expr {$input / $lsb}] $code $ideal]
            puts "    decision times in ns, bit 7 first: $times_ns"
        }
    }
    set first [lindex $conversions 0]
    set wells [powerup::wells $table $window [dict get $first sampled]]

    puts "powerup: figures"
    puts [format "idle_ua = %.5f" [dict get $measured idle_ua]]
    puts [format "idle_late_ua = %.5f" [dict get $measured late_ua]]
    puts [format "idle_ratio = %.4f" [dict get $measured ratio]]
    puts [format "peak_ua = %.3f" [dict get $measured peak_ua]]
    puts [format "peak_reset_ua = %.4f" [dict get $measured peak_reset_ua]]
    foreach name {pwell nwell} {
        puts [format "%s_v = %.4f" $name [dict get $wells $name late]]
    }
    puts [format "well_shift_mv = %.2f" [dict get $wells shift_mv]]
    puts "conversions = [llength $conversions]"
    if {[dict exists $first error]} {
        puts [format "code_error_lsb = %.4f" [dict get $first error]]
    } else {
        puts "code error not given: the first conversion left [dict get $first unresolved] decisions unresolved"
    }
}

# Run as the power-up bench's post script
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {powerup::report [powerup::from_fixture [waveform::read_table [waveform::input_path $argv powerup.txt]]]} message]} {
        puts stderr "powerup: $message"
        exit 1
    }
}
