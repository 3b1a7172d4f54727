# Held top-plate error after sampling

source [file join [file dirname [info script]] waveform.tcl]

namespace eval settle {
    # Each top plate and the source it samples, as the settle bench writes them
    variable plates {
        high_p {v(xcore.top_hp) v(inp_source)} high_n {v(xcore.top_hn) v(inn_source)}
        low_p {v(xcore.top_lp) v(inp_source)} low_n {v(xcore.top_ln) v(inn_source)}
    }

    # The error is read this long after the sampler opens
    variable hold_delay 100e-9
}

# Error of each held top plate against its source in mV
proc settle::errors_mv {table} {
    variable plates
    variable hold_delay
    set times [waveform::column $table time]
    set level [expr {[lindex [waveform::column $table v(vdd)] end] / 2.0}]
    set opened [waveform::crossings $times [waveform::column $table v(sample)] $level fall]
    if {[llength $opened] == 0} {
        error "the sampler never opens"
    }
    set held [expr {[lindex $opened end] + $hold_delay}]

    set result [dict create]
    dict for {name pair} $plates {
        lassign $pair plate source
        set plate_v [waveform::value_at $times [waveform::column $table $plate] $held]
        set source_v [waveform::value_at $times [waveform::column $table $source] $held]
        dict set result $name [expr {($plate_v - $source_v) * 1e3}]
    }
    return $result
}

# Print each plate and the largest error
proc settle::report {table} {
    set errors [settle::errors_mv $table]
    set largest {}
    dict for {name error} $errors {
        puts [format "%s top plate %+.3f mV" $name $error]
        lappend largest [expr {abs($error)}]
    }
    puts [format "error_mv = %.4f" [waveform::max_of $largest]]
}

# Run as the settle bench's post script
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {settle::report [waveform::read_table [waveform::input_path $argv settle.txt]]} message]} {
        puts stderr "settle: $message"
        exit 1
    }
}
