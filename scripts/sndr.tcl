# Spectrum figures of a coherent sine record

source [file join [file dirname [info script]] records.tcl]
source [file join [file dirname [info script]] model_sim.tcl]

namespace eval sndr {
    # The project folder, found when the script is loaded, wherever it is called from
    variable root [file normalize [file join [file dirname [info script]] ..]]
}

# Read one code or sample a line, every line a number
proc sndr::read_samples {path} {
    return [records::read_lines $path sndr "a number" {string is double -strict}]
}

# Radix-2 FFT of a real record, giving the power of bins 0 to N/2
proc sndr::power_spectrum {samples} {
    set count [llength $samples]
    if {$count < 16 || ($count & ($count - 1)) != 0} {
        error "sndr: record of $count samples is not a power of 2 of at least 16"
    }

    # Remove the mean and reorder by bit reversal
    set mean [expr {[tcl::mathop::+ {*}$samples] / double($count)}]
    set bits [expr {int(round(log($count) / log(2)))}]
    set real [lrepeat $count 0.0]
    set imaginary [lrepeat $count 0.0]
    for {set i 0} {$i < $count} {incr i} {
        set reversed 0
        set value $i
        for {set b 0} {$b < $bits} {incr b} {
            set reversed [expr {($reversed << 1) | ($value & 1)}]
            set value [expr {$value >> 1}]
        }
        lset real $reversed [expr {[lindex $samples $i] - $mean}]
    }

    # Combine butterflies
    set pi [expr {acos(-1.0)}]
    for {set size 2} {$size <= $count} {set size [expr {$size * 2}]} {
        set half [expr {$size / 2}]
        set step [expr {-2.0 * $pi / $size}]
        for {set k 0} {$k < $half} {incr k} {
            set wr [expr {cos($step * $k)}]
            set wi [expr {sin($step * $k)}]
            for {set start $k} {$start < $count} {incr start $size} {
                set other [expr {$start + $half}]
                set xr [lindex $real $other]
                set xi [lindex $imaginary $other]
                set tr [expr {$wr * $xr - $wi * $xi}]
                set ti [expr {$wr * $xi + $wi * $xr}]
                set ur [lindex $real $start]
                set ui [lindex $imaginary $start]
                lset real $start [expr {$ur + $tr}]
                lset imaginary $start [expr {$ui + $ti}]
                lset real $other [expr {$ur - $tr}]
                lset imaginary $other [expr {$ui - $ti}]
            }
        }
    }

    set power {}
    for {set i 0} {$i <= $count / 2} {incr i} {
        set re [lindex $real $i]
        set im [lindex $imaginary $i]
        lappend power [expr {$re * $re + $im * $im}]
    }
    return $power
}

# SNDR, SFDR and ENOB of a coherent record whose tone lies in one bin.
# The tone is the largest bin above DC, unless its bin is given.
proc sndr::analyse {samples {signal_bin {}}} {
    set power [power_spectrum $samples]
    set last [expr {[llength $power] - 1}]
    if {$signal_bin eq ""} {
        set signal_bin 1
        for {set i 1} {$i <= $last} {incr i} {
            if {[lindex $power $i] > [lindex $power $signal_bin]} {
                set signal_bin $i
            }
        }
    }
    if {$signal_bin < 1 || $signal_bin > $last} {
        error "sndr: signal bin $signal_bin outside 1 to $last"
    }
    set signal [lindex $power $signal_bin]
    if {$signal <= 0.0} {
        error "sndr: no signal in bin $signal_bin"
    }

    # Sum the rest, the Nyquist bin at half weight since it is real
    set rest 0.0
    set spur 0.0
    for {set i 1} {$i <= $last} {incr i} {
        if {$i == $signal_bin} {
            continue
        }
        set bin [lindex $power $i]
        set rest [expr {$rest + ($i == $last ? $bin / 2.0 : $bin)}]
        if {$bin > $spur} {
            set spur $bin
        }
    }
    if {$signal_bin == $last} {
        set signal [expr {$signal / 2.0}]
    }
    if {$rest <= 0.0 || $spur <= 0.0} {
        error "sndr: record has no noise or distortion to measure"
    }
    set sndr_db [expr {10.0 * log10($signal / $rest)}]
    return [dict create sndr_db $sndr_db sfdr_db [expr {10.0 * log10($signal / $spur)}] \
        enob [expr {($sndr_db - 1.76) / 6.02}] signal_bin $signal_bin]
}

# Print the figures of a code file
proc sndr::report {path {signal_bin {}}} {
    set result [analyse [read_samples $path] $signal_bin]
    puts [format "signal_bin = %d" [dict get $result signal_bin]]
    puts [format "sndr_db = %.2f" [dict get $result sndr_db]]
    puts [format "sfdr_db = %.2f" [dict get $result sfdr_db]]
    puts [format "enob = %.3f" [dict get $result enob]]
    return $result
}

# Write bins 1 to N/2 in dB against a full-scale sine of the given peak, one bin a line
proc sndr::write_spectrum {samples path {full_scale 128.0}} {
    set power [power_spectrum $samples]
    set count [llength $samples]
    set reference [expr {pow($full_scale * $count / 2.0, 2)}]
    set handle [open $path w]
    puts $handle "# bin dbfs, $count samples, full scale a sine of peak $full_scale, written by scripts/sndr.tcl"
    for {set i 1} {$i < [llength $power]} {incr i} {
        # Floor an empty bin at -200 dBFS to keep the logarithm finite
        set bin [expr {max([lindex $power $i], $reference * 1e-20)}]
        puts $handle [format "%d %.3f" $i [expr {10.0 * log10($bin / $reference)}]]
    }
    close $handle
}

# Convert the coherent sine on the model in fast mode and report its spectrum
proc sndr::run_model {parameters folder vdd vref {seed 1}} {
    variable root
    set compiled [file join $folder punch_sar_model.vvp]
    set codes [file join $folder sndr_codes.txt]
    puts "sndr: compiling the logic and the model"
    model_sim::compile punch_sar_tb.sv $compiled
    puts "sndr: converting 4096 samples of a -0.5 dBFS sine at 2039/4096 of the rate"
    exec vvp -n $compiled +parameters=$parameters +seed=$seed +vdd=$vdd +vref=$vref +cm_pos=0.5 \
        +amplitude_dbfs=-0.5 +samples=4096 +cycles=2039 +settle=2 +codes=$codes >@stdout 2>@1
    return [report $codes 2039]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[lindex $argv 0] eq "model"} {
        if {[llength $argv] != 5} {
            puts stderr "usage: tclsh scripts/sndr.tcl model PARAMETERS FOLDER VDD VREF"
            exit 2
        }
        if {[catch {sndr::run_model {*}[lrange $argv 1 end]} message]} {
            puts stderr $message
            exit 1
        }
        exit 0
    }
    if {[lindex $argv 0] eq "spectrum"} {
        if {[llength $argv] < 3 || [llength $argv] > 4} {
            puts stderr "usage: tclsh scripts/sndr.tcl spectrum CODES OUTPUT \[FULL_SCALE\]"
            exit 2
        }
        if {[catch {sndr::write_spectrum [sndr::read_samples [lindex $argv 1]] {*}[lrange $argv 2 end]} message]} {
            puts stderr $message
            exit 1
        }
        puts "sndr: wrote [lindex $argv 2]"
        exit 0
    }
    if {[llength $argv] < 1 || [llength $argv] > 2} {
        puts stderr "usage: tclsh scripts/sndr.tcl CODES \[SIGNAL_BIN\]"
        exit 2
    }
    if {[catch {sndr::report {*}$argv} message]} {
        puts stderr $message
        exit 1
    }
}
