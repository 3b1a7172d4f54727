# Average analog power over whole frames

source [file join [file dirname [info script]] waveform.tcl]

namespace eval power {
    # Fixture nodes and source currents, as the power bench writes them
    variable fixture_nodes {
        vdd v(vdda) idd i(vdda) vrefsrc v(vref_src) iref i(vref_src) dvalid v(dvalid) mode v(mode_src)
        ibias bias_current iwells wells_current
    }
}

# Give the bench's columns the names the analysis uses
proc power::from_fixture {table} {
    variable fixture_nodes
    set result [dict create time [waveform::column $table time]]
    dict for {name node} $fixture_nodes {
        dict set result $name [waveform::column $table $node]
    }
    return $result
}

# Average VDDA plus VREF power in uW between two times
proc power::average_uw {table from to} {
    set times [waveform::column $table time]

    # Source currents are positive into the source, so delivered power is -V I
    set delivered {}
    foreach supply_v [waveform::column $table vdd] supply_i [waveform::column $table idd] \
            reference_v [waveform::column $table vrefsrc] reference_i [waveform::column $table iref] {
        lappend delivered [expr {-($supply_v * $supply_i + $reference_v * $reference_i)}]
    }
    return [expr {[waveform::average $times $delivered $from $to] * 1e6}]
}

# Average VDDA power in uW of the well bias and the wells' bipolars between two times
proc power::bias_uw {table from to} {
    set times [waveform::column $table time]

    # The bench sums both currents as delivered by VDDA, so they are positive
    set delivered {}
    foreach supply_v [waveform::column $table vdd] bias_i [waveform::column $table ibias] \
            wells_i [waveform::column $table iwells] {
        lappend delivered [expr {$supply_v * ($bias_i + $wells_i)}]
    }
    return [expr {[waveform::average $times $delivered $from $to] * 1e6}]
}

# Split the hand-offs by the MODE pin and average each mode over whole frames
proc power::by_mode {table} {
    set times [waveform::column $table time]
    set level [expr {[lindex [waveform::column $table vdd] end] / 2.0}]
    set mode [waveform::column $table mode]
    set fast {}
    set low_power {}
    foreach handoff [waveform::crossings $times [waveform::column $table dvalid] $level rise] {
        if {[waveform::value_at $times $mode $handoff] < $level} {
            lappend fast $handoff
        } else {
            lappend low_power $handoff
        }
    }

    # Fast frames lie between fast hand-offs
    if {[llength $fast] < 2} {
        error "fast power needs two fast-mode hand-offs, the run has [llength $fast]"
    }

    # The first low-power hand-off ends the frame caught by the change
    if {[llength $low_power] < 3} {
        error "low-power power needs three low-power hand-offs, the run has [llength $low_power]"
    }
    set fast_from [lindex $fast 0]
    set fast_to [lindex $fast end]
    set low_from [lindex $low_power end-1]
    set low_to [lindex $low_power end]
    return [dict create \
        fast_uw [power::average_uw $table $fast_from $fast_to] fast_frames [expr {[llength $fast] - 1}] \
        fast_from $fast_from fast_to $fast_to \
        lp_uw [power::average_uw $table $low_from $low_to] lp_frames 1 lp_from $low_from lp_to $low_to]
}

# Well bias power over the same frames as each mode's figure, and its share of that figure
proc power::bias_by_mode {table result} {
    set shares [dict create]
    foreach figure {fast lp} {
        set bias [power::bias_uw $table [dict get $result ${figure}_from] [dict get $result ${figure}_to]]
        set total [dict get $result ${figure}_uw]
        if {$total <= 0} {
            error [format "%s power is %.4g uW, so the well bias has no share of it" $figure $total]
        }
        dict set shares bias_${figure}_uw $bias
        dict set shares bias_${figure}_share [expr {$bias / $total}]
    }
    return $shares
}

# Print both figures and the well bias's part of each
proc power::report {table} {
    set result [power::by_mode $table]
    set shares [power::bias_by_mode $table $result]
    foreach figure {fast lp} {
        puts [format "%s: %d frames from %.3f us to %.3f us" $figure [dict get $result ${figure}_frames] \
            [expr {[dict get $result ${figure}_from] * 1e6}] [expr {[dict get $result ${figure}_to] * 1e6}]]
        puts [format "%s_uw = %.4f" $figure [dict get $result ${figure}_uw]]
        puts [format "bias_%s_uw = %.4f" $figure [dict get $shares bias_${figure}_uw]]
        puts [format "bias_%s_share = %.4f" $figure [dict get $shares bias_${figure}_share]]
    }
}

# Run as the power bench's post script
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {power::report [power::from_fixture [waveform::read_table [waveform::input_path $argv power.txt]]]} message]} {
        puts stderr "power: $message"
        exit 1
    }
}
