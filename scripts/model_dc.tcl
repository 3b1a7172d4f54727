# DC codes of the real-number model against the whole circuit at the same corner

source [file join [file dirname [info script]] model_sim.tcl]
source [file join [file dirname [info script]] characterise.tcl]
source [file join [file dirname [info script]] conversion.tcl]
source [file join [file dirname [info script]] sndr.tcl]

namespace eval model_dc {
    variable root [file normalize [file join [file dirname [info script]] ..]]

    # Differential inputs in LSB, as benches/model_dc.sp applies them in order
    variable inputs_lsb {0 64 -64 38.5 -89.5}

    # Input common mode of the run
    variable cm_pos 0.5

    # Largest difference between a sampled input and the one the model is given, in LSB
    variable input_tolerance 0.01
}

# Read a code file, every line a whole code
proc model_dc::read_codes {path} {
    set codes [sndr::read_samples $path]
    foreach code $codes {
        if {![string is integer -strict $code] || $code < 0 || $code > 255} {
            error "model_dc: $path holds '$code', which is not an 8-bit code"
        }
    }
    return $codes
}

# Largest code difference between two lists of codes of the same inputs
proc model_dc::largest_difference {circuit model} {
    if {[llength $circuit] == 0} {
        error "model_dc: no circuit code to compare"
    }
    if {[llength $circuit] != [llength $model]} {
        error "model_dc: [llength $circuit] circuit codes against [llength $model] model codes"
    }
    set largest 0
    foreach a $circuit b $model {
        foreach code [list $a $b] {
            if {![string is integer -strict $code]} {
                error "model_dc: '$code' is not a code"
            }
        }
        set largest [expr {max($largest, abs($a - $b))}]
    }
    return $largest
}

# Codes of the whole circuit's conversions in order, checking each sampled input against the list
proc model_dc::circuit_codes {conversions lsb} {
    variable inputs_lsb
    variable input_tolerance
    if {[llength $conversions] != [llength $inputs_lsb]} {
        error "model_dc: the circuit finished [llength $conversions] conversions, not [llength $inputs_lsb]"
    }
    set codes {}
    foreach entry $conversions expected $inputs_lsb {
        set measured [expr {[dict get $entry input] / $lsb}]
        if {abs($measured - $expected) > $input_tolerance} {
            error [format "model_dc: the circuit sampled %+.3f LSB where the list gives %+.3f LSB" $measured $expected]
        }
        lappend codes [dict get $entry code]
    }
    return $codes
}

# Convert the inputs on the model, without comparator noise since the transistor runs carry none
proc model_dc::model_codes {parameters folder vdd vref} {
    variable root
    variable inputs_lsb
    variable cm_pos
    set lsb [expr {2.0 * $vref / 256}]
    set inputs [file join $folder model_dc_inputs.txt]
    set handle [open $inputs w]
    foreach value $inputs_lsb {
        puts $handle [format "%.9g" [expr {$value * $lsb}]]
    }
    close $handle
    set compiled [file join $folder punch_sar_dc.vvp]
    set codes [file join $folder model_dc_codes.txt]
    model_sim::compile punch_sar_dc_tb.sv $compiled
    exec vvp -n $compiled +parameters=$parameters +seed=1 +noiseless +vdd=$vdd +vref=$vref \
        +cm_pos=$cm_pos +inputs=$inputs +codes=$codes >@stdout 2>@1
    return [read_codes $codes]
}

# Run the circuit and the model and print the comparison
proc model_dc::run {parameters folder vdd vref} {
    variable root
    variable inputs_lsb

    # SAR logic's d_cosim ports with the compiled logic's path filled in
    set handle [open [file join $root spice sar_logic_ports.spice] r]
    set text [string map [list {$ROOT} $root] [read $handle]]
    close $handle
    set ports [file join $folder sar_logic_ports.spice]
    set handle [open $ports w]
    puts -nonewline $handle $text
    close $handle

    set deck [characterise::prepare model_dc.sp model_dc [list {\$LOGIC_PORTS} $ports]]
    set here [pwd]
    cd $folder
    set failed [catch {characterise::simulate $deck} message]
    cd $here
    if {$failed} {
        error $message
    }
    set table [conversion::from_fixture [waveform::read_table [file join $folder model_dc.txt]]]
    set lsb [expr {2.0 * $vref / 256}]
    set circuit [circuit_codes [conversion::analyse $table] $lsb]
    set model [model_codes $parameters $folder $vdd $vref]
    set largest [largest_difference $circuit $model]
    foreach value $inputs_lsb a $circuit b $model {
        puts [format "input %+.1f LSB: circuit %d, model %d" $value $a $b]
    }
    puts "model_dc: model without comparator noise, whole circuit at the same corner, fast mode, cm_pos 0.5"
    puts "code_diff_lsb = $largest"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 4} {
        puts stderr "usage: tclsh scripts/model_dc.tcl PARAMETERS FOLDER VDD VREF"
        exit 2
    }
    if {[catch {model_dc::run {*}$argv} message]} {
        puts stderr $message
        exit 1
    }
}
