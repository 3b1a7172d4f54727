# Code density linearity of a ramp record

source [file join [file dirname [info script]] records.tcl]
source [file join [file dirname [info script]] model_sim.tcl]

namespace eval linearity {
    variable codes 256
    variable root [file normalize [file join [file dirname [info script]] ..]]
}

# Read one code a line, every line a code from 0 to 255
proc linearity::read_codes {path} {
    set record {}
    foreach line [records::read_lines $path linearity "a code" linearity::is_code] {
        lappend record [scan $line %d]
    }
    if {[llength $record] == 0} {
        error "linearity: $path holds no codes"
    }
    return $record
}

# Whether a line is a code, scanned as decimal because Tcl would read a leading zero as octal
proc linearity::is_code {line} {
    variable codes
    return [expr {[regexp {^[0-9]+$} $line] && [scan $line %d] < $codes}]
}

# Read the sampled differential input of each code, one a line, in volts
# Plain decimals only, because Tcl would also read nan and inf
proc linearity::read_inputs {path} {
    set inputs [records::read_lines $path linearity "a number" \
        {regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}}]
    if {[llength $inputs] == 0} {
        error "linearity: $path holds no inputs"
    }
    return $inputs
}

# Hits of each code, code 0 first
proc linearity::histogram {record} {
    variable codes
    set hits [lrepeat $codes 0]
    foreach code $record {
        if {![string is integer -strict $code] || $code < 0 || $code >= $codes} {
            error "linearity: '$code' is not a code"
        }
        lset hits $code [expr {[lindex $hits $code] + 1}]
    }
    return $hits
}

# DNL of codes 1 to 254 and end-point INL of transitions 1 to 255, in LSB.
# The end codes collect the overrange of the ramp, so they are left out of the average width.
proc linearity::analyse {hits} {
    variable codes
    set last [expr {$codes - 1}]
    if {[llength $hits] != $codes} {
        error "linearity: histogram has [llength $hits] codes, expected $codes"
    }
    foreach end [list 0 $last] {
        if {[lindex $hits $end] == 0} {
            error "linearity: the ramp never reached code $end"
        }
    }

    # Average width of the inner codes
    set inner [lrange $hits 1 end-1]
    set total [tcl::mathop::+ {*}$inner]
    if {$total == 0} {
        error "linearity: no hits between the end codes"
    }
    set width [expr {double($total) / ($codes - 2)}]

    # Widths against the average, and their running sum at each transition
    set dnl {}
    set inl [list 0.0]
    set sum 0.0
    set missing 0
    foreach count $inner {
        set step [expr {$count / $width - 1.0}]
        lappend dnl $step
        set sum [expr {$sum + $step}]
        lappend inl $sum
        if {$count == 0} {
            incr missing
        }
    }

    # Pick the extremes
    set result [dict create dnl $dnl inl $inl missing_codes $missing hits_per_code $width]
    foreach {name values} [list dnl $dnl inl $inl] {
        set high [lindex $values 0]
        set low $high
        foreach value $values {
            if {$value > $high} {
                set high $value
            }
            if {$value < $low} {
                set low $value
            }
        }
        dict set result ${name}_max $high
        dict set result ${name}_min $low
        dict set result ${name}_worst [expr {abs($low) > abs($high) ? $low : $high}]
    }
    return $result
}

# Input level of transitions 1 to 255 from a rising ramp, by code density: transition k lies
# between the samples that the count of codes below k separates
proc linearity::transitions {record inputs} {
    variable codes
    if {[llength $inputs] != [llength $record]} {
        error "linearity: [llength $inputs] inputs for [llength $record] codes"
    }
    set previous [lindex $inputs 0]
    foreach input $inputs {
        if {$input < $previous} {
            error "linearity: the inputs fall from $previous to $input, not a rising ramp"
        }
        set previous $input
    }
    set hits [histogram $record]
    set below 0
    set levels {}
    for {set code 1} {$code < $codes} {incr code} {
        incr below [lindex $hits $code-1]
        if {$below == 0 || $below == [llength $record]} {
            error "linearity: transition $code lies outside the ramp"
        }
        lappend levels [expr {([lindex $inputs $below-1] + [lindex $inputs $below]) / 2.0}]
    }
    return $levels
}

# Print the figures of an analysis
proc linearity::print {result} {
    puts [format "hits_per_code = %.1f" [dict get $result hits_per_code]]
    foreach name {dnl_max dnl_min dnl_worst inl_max inl_min inl_worst} {
        puts [format "%s = %.3f" $name [dict get $result $name]]
    }
    puts [format "missing_codes = %d" [dict get $result missing_codes]]
}

# Write each code's hits and DNL, the INL of the transition into it and, given the ramp's inputs,
# that transition's level
proc linearity::write_table {path record result {inputs {}}} {
    variable codes
    set hits [histogram $record]
    set dnl [dict get $result dnl]
    set inl [dict get $result inl]
    set header "# code hits dnl_lsb inl_lsb"
    if {[llength $inputs] > 0} {
        set levels [transitions $record $inputs]
        append header " transition_v"
    }
    set handle [open $path w]
    puts $handle "$header, INL end-point, written by scripts/linearity.tcl"
    for {set code 0} {$code < $codes} {incr code} {
        set line "$code [lindex $hits $code]"

        # Code 0 has no transition into it, and the end codes have no width
        if {$code >= 1 && $code < $codes - 1} {
            append line [format " %.4f" [lindex $dnl $code-1]]
        } else {
            append line " -"
        }
        if {$code >= 1} {
            append line [format " %.4f" [lindex $inl $code-1]]
        } else {
            append line " -"
        }
        if {[llength $inputs] > 0} {
            if {$code >= 1} {
                append line [format " %.7f" [lindex $levels $code-1]]
            } else {
                append line " -"
            }
        }
        puts $handle $line
    }
    close $handle
}

# Analyse a code file, print its figures and write its table
proc linearity::write_report {codes_path output {inputs_path {}}} {
    set record [read_codes $codes_path]
    set inputs {}
    if {$inputs_path ne ""} {
        set inputs [read_inputs $inputs_path]
    }
    set result [analyse [histogram $record]]
    write_table $output $record $result $inputs
    print $result
    return $result
}

# Convert a slow ramp on the model in fast mode and report its linearity
proc linearity::run_model {parameters folder vdd vref {seed 1}} {
    variable root
    set compiled [file join $folder punch_sar_model.vvp]
    set codes_path [file join $folder ramp_codes.txt]
    set inputs_path [file join $folder ramp_inputs.txt]
    puts "linearity: compiling the logic and the model"
    model_sim::compile punch_sar_tb.sv $compiled

    # About 45 hits a code, with the ramp 6 % of VREF past each end to clear the comparator noise
    puts "linearity: converting 12288 samples of a ramp from -1.06 VREF to +1.06 VREF"
    exec vvp -n $compiled +parameters=$parameters +seed=$seed +vdd=$vdd +vref=$vref +cm_pos=0.5 \
        +ramp +overrange=0.06 +samples=12288 +settle=2 +codes=$codes_path +inputs=$inputs_path \
        >@stdout 2>@1

    set result [write_report $codes_path [file join $folder ramp_linearity.txt] $inputs_path]
    if {[dict get $result hits_per_code] < 16} {
        error [format "linearity: %.1f hits a code, fewer than 16" [dict get $result hits_per_code]]
    }
    return $result
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[lindex $argv 0] eq "model"} {
        if {[llength $argv] < 5 || [llength $argv] > 6} {
            puts stderr "usage: tclsh scripts/linearity.tcl model PARAMETERS FOLDER VDD VREF \[SEED\]"
            exit 2
        }
        if {[catch {linearity::run_model {*}[lrange $argv 1 end]} message]} {
            puts stderr $message
            exit 1
        }
        exit 0
    }
    if {[llength $argv] < 2 || [llength $argv] > 3} {
        puts stderr "usage: tclsh scripts/linearity.tcl CODES OUTPUT \[INPUTS\]"
        puts stderr "       tclsh scripts/linearity.tcl model PARAMETERS FOLDER VDD VREF \[SEED\]"
        exit 2
    }
    if {[catch {linearity::write_report {*}$argv} message]} {
        puts stderr $message
        exit 1
    }
    puts "linearity: wrote [lindex $argv 1]"
}
