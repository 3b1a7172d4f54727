# Waveform measurements for punch-sar benches

namespace eval waveform {}

# Read an ngspice wrdata table written with wr_singlescale and wr_vecnames
proc waveform::read_table {path} {
    if {![file readable $path]} {
        error "no waveform file $path"
    }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] "\n"]
    close $channel
    if {[llength $lines] < 3} {
        error "$path holds fewer than two samples"
    }

    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[lindex $names 0] ne "time"} {
        error "$path does not start with a time column"
    }
    set width [llength $names]
    set columns [dict create]
    foreach name $names {
        dict set columns $name {}
    }

    set number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    set row 1
    set last -1e99
    foreach line [lrange $lines 1 end] {
        incr row
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] != $width} {
            error "$path line $row has [llength $values] values, expected $width"
        }
        foreach name $names value $values {
            if {![regexp $number $value]} {
                error "$path line $row: '$value' is not a number"
            }
            dict lappend columns $name [expr {double($value)}]
        }
        set now [lindex $values 0]
        if {$now < $last} {
            error "$path line $row: time runs backwards"
        }
        set last $now
    }
    return $columns
}

# Fetch one column, failing loudly when the bench did not write it
proc waveform::column {table name} {
    if {![dict exists $table $name]} {
        error "waveform has no column '$name' (it has [dict keys $table])"
    }
    return [dict get $table $name]
}

# Times where a signal crosses a level, interpolated, rising or falling
proc waveform::crossings {times values level direction} {
    if {$direction ni {rise fall}} {
        error "crossing direction must be rise or fall, not '$direction'"
    }
    set result {}
    set previous_time [lindex $times 0]
    set previous_value [lindex $values 0]
    foreach time [lrange $times 1 end] value [lrange $values 1 end] {
        set up [expr {$previous_value < $level && $value >= $level}]
        set down [expr {$previous_value > $level && $value <= $level}]
        if {($direction eq "rise" && $up) || ($direction eq "fall" && $down)} {
            set fraction [expr {($level - $previous_value) / ($value - $previous_value)}]
            lappend result [expr {$previous_time + $fraction * ($time - $previous_time)}]
        }
        set previous_time $time
        set previous_value $value
    }
    return $result
}

# Value of a signal at one time, interpolated
proc waveform::value_at {times values at} {
    set first [lindex $times 0]
    set last [lindex $times end]
    if {$at < $first || $at > $last} {
        error "time $at lies outside the waveform ($first to $last)"
    }
    set low 0
    set high [expr {[llength $times] - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $at} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set t0 [lindex $times $low]
    set t1 [lindex $times $high]
    set v0 [lindex $values $low]
    set v1 [lindex $values $high]
    if {$t1 == $t0} {
        return $v1
    }
    return [expr {$v0 + ($v1 - $v0) * ($at - $t0) / ($t1 - $t0)}]
}

# Time average of a signal between two times, by the trapezoid rule
proc waveform::average {times values from to} {
    if {$to <= $from} {
        error "averaging window is empty ($from to $to)"
    }
    set area 0.0
    set previous_time $from
    set previous_value [waveform::value_at $times $values $from]
    foreach time $times value $values {
        if {$time <= $from} {
            continue
        }
        if {$time >= $to} {
            break
        }
        set area [expr {$area + 0.5 * ($value + $previous_value) * ($time - $previous_time)}]
        set previous_time $time
        set previous_value $value
    }
    set end_value [waveform::value_at $times $values $to]
    set area [expr {$area + 0.5 * ($end_value + $previous_value) * ($to - $previous_time)}]
    return [expr {$area / ($to - $from)}]
}

# First time in a list that lies inside a window, or an empty string
proc waveform::first_between {times from to} {
    foreach time $times {
        if {$time >= $from && $time < $to} {
            return $time
        }
    }
    return ""
}

# Largest element of a list
proc waveform::max_of {values} {
    if {[llength $values] == 0} {
        error "no values to take the largest of"
    }
    set result [lindex $values 0]
    foreach value $values {
        if {$value > $result} {
            set result $value
        }
    }
    return $result
}

# Input file of a post script, from its argument or else from the run folder
proc waveform::input_path {arguments name} {
    if {[llength $arguments] > 0} {
        return [lindex $arguments 0]
    }
    if {[info exists ::env(SIGNOFF_DIR)]} {
        return [file join $::env(SIGNOFF_DIR) $name]
    }
    error "SIGNOFF_DIR is not set and no file was given"
}
