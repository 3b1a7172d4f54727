# Spectrum measurement tests

source [file join $root scripts sndr.tcl]

# Make a coherent sine of the given peak with Gaussian noise of the given rms, fixed seed
proc model_test_record {count bin peak rms {spur_bin 0} {spur_peak 0.0}} {
    expr {srand(7)}
    set pi [expr {acos(-1.0)}]
    set record {}
    for {set i 0} {$i < $count} {incr i} {
        set gauss [expr {sqrt(-2.0 * log(1.0 - rand())) * cos(2.0 * $pi * rand())}]
        lappend record [expr {128.0 + $peak * sin(2.0 * $pi * $bin * $i / $count + 0.3)
            + $spur_peak * sin(2.0 * $pi * $spur_bin * $i / $count) + $rms * $gauss}]
    }
    return $record
}

puts "== spectrum"
set noisy [sndr::analyse [model_test_record 4096 2039 100.0 0.5]]
set expected [expr {10.0 * log10(100.0 * 100.0 / 2.0 / 0.25)}]
expect "sine with known noise gives its SNDR" [dict get $noisy sndr_db] $expected 0.2
expect "tone found in its bin" [dict get $noisy signal_bin] 2039
set doubled [sndr::analyse [model_test_record 4096 2039 200.0 0.5]]
expect "twice the amplitude gives 6 dB more" [expr {[dict get $doubled sndr_db] - [dict get $noisy sndr_db]}] 6.02 0.2
set halved [sndr::analyse [model_test_record 4096 2039 100.0 1.0]]
expect "twice the noise gives 6 dB less" [expr {[dict get $noisy sndr_db] - [dict get $halved sndr_db]}] 6.02 0.2
expect "ENOB follows SNDR" [dict get $noisy enob] [expr {($expected - 1.76) / 6.02}] 0.04

puts "== spurs"
set spurred [sndr::analyse [model_test_record 4096 1001 100.0 0.01 3003 1.0] 1001]
expect "spur 40 dB down sets SFDR" [dict get $spurred sfdr_db] 40.0 0.1
expect "spur 40 dB down sets SNDR" [dict get $spurred sndr_db] 40.0 0.2
set smaller [sndr::analyse [model_test_record 4096 1001 100.0 0.01 3003 0.5] 1001]
expect "spur at half amplitude is 6 dB further down" [dict get $smaller sfdr_db] 46.02 0.1

puts "== spectrum inputs"
expect_error "missing code file fails" {sndr::read_samples [file join $cases model_no_such_file.txt]} "*cannot read*"
expect_error "garbled code file fails" {sndr::read_samples [file join $cases model_codes_garbled.txt]} "*line 3*not a number*"
expect_error "short record fails" {sndr::analyse [sndr::read_samples [file join $cases model_codes_short.txt]]} "*not a power of 2*"
expect_error "record of 3000 samples fails" {sndr::analyse [model_test_record 3000 11 100.0 0.5]} "*not a power of 2*"
expect_error "noiseless record fails" {sndr::analyse [lrepeat 64 128]} "*no signal*"

puts "== model against circuit"
source [file join $root scripts model_dc.tcl]
expect "largest code difference" [model_dc::largest_difference {100 128 200} {101 128 198}] 2
expect "largest code difference, lists swapped" [model_dc::largest_difference {101 128 198} {100 128 200}] 2
expect "worst difference first" [model_dc::largest_difference {10 20} {13 21}] 3
expect "worst difference last" [model_dc::largest_difference {10 20} {11 23}] 3
expect "equal codes differ by 0" [model_dc::largest_difference {0 255 128} {0 255 128}] 0
expect_error "lists of unequal length fail" {model_dc::largest_difference {1 2 3} {1 2}} "*3 circuit codes against 2 model codes*"
expect_error "no circuit code fails" {model_dc::largest_difference {} {}} "*no circuit code*"
expect_error "a code that is not a number fails" {model_dc::largest_difference {1 x} {1 2}} "*'x' is not a code*"
expect "model codes read" [model_dc::read_codes [file join $cases ramp_codes.txt]] {0 1 2 3} 
expect_error "missing model code file fails" {model_dc::read_codes [file join $cases model_no_such_file.txt]} "*cannot read*"
expect_error "garbled model code file fails" {model_dc::read_codes [file join $cases model_codes_garbled.txt]} "*line 3*not a number*"
expect_error "fractional model code fails" {model_dc::read_codes [file join $cases model_dc_codes_fraction.txt]} "*'12.5'*not an 8-bit code*"
expect_error "model code of 256 fails" {model_dc::read_codes [file join $cases model_dc_codes_range.txt]} "*'256'*not an 8-bit code*"

# Conversions as conversion::analyse gives them, inputs in volts at an LSB of 3.90625 mV
proc model_dc_test_conversions {inputs_lsb codes} {
    set conversions {}
    foreach input $inputs_lsb code $codes {
        lappend conversions [dict create input [expr {$input * 0.00390625}] code $code]
    }
    return $conversions
}
expect "circuit codes in order" [model_dc::circuit_codes [model_dc_test_conversions {0 64 -64 38.5 -89.5} {128 192 64 166 38}] 0.00390625] {128 192 64 166 38}
expect_error "a sampled input 1 LSB off the list fails" {model_dc::circuit_codes [model_dc_test_conversions {0 64 -63 38.5 -89.5} {128 192 65 166 38}] 0.00390625} "*sampled -63.000 LSB where the list gives -64.000 LSB*"
expect_error "inputs in the wrong order fail" {model_dc::circuit_codes [model_dc_test_conversions {0 -64 64 38.5 -89.5} {128 64 192 166 38}] 0.00390625} "*sampled -64.000 LSB where the list gives +64.000 LSB*"
expect_error "four conversions fail" {model_dc::circuit_codes [model_dc_test_conversions {0 64 -64 38.5} {128 192 64 166}] 0.00390625} "*finished 4 conversions, not 5*"

# Write a record's spectrum in the test folder and read it back as bin and dBFS pairs
proc model_test_spectrum {record args} {
    global root
    set folder [file join $root build tests spectrum]
    file mkdir $folder
    set path [file join $folder spectrum.txt]
    file delete $path
    sndr::write_spectrum $record $path {*}$args
    set handle [open $path r]
    set lines [split [string trim [read $handle]] "\n"]
    close $handle
    set pairs {}
    foreach line [lrange $lines 1 end] {
        if {[scan $line "%d %f" bin level] != 2} {
            error "spectrum line '$line' is not a bin and a level"
        }
        dict set pairs $bin $level
    }
    return $pairs
}

puts "== spectrum file"
set full [model_test_spectrum [model_test_record 4096 2039 128.0 0.0]]
expect "one line for each bin up to N/2" [dict size $full] 2048
expect "first bin is 1" [lindex [dict keys $full] 0] 1
expect "last bin is N/2" [lindex [dict keys $full] end] 2048
expect "full-scale sine at 0 dBFS" [dict get $full 2039] 0.0 0.01
expect "bin away from a clean tone is empty" [expr {[dict get $full 1000] < -150}] 1
set half [model_test_spectrum [model_test_record 4096 2039 64.0 0.0]]
expect "half-amplitude sine at -6.02 dBFS" [dict get $half 2039] -6.02 0.01
expect "half amplitude against a full scale of 64" [dict get [model_test_spectrum [model_test_record 4096 2039 64.0 0.0] 64.0] 2039] 0.0 0.01
set low [model_test_spectrum [model_test_record 4096 5 128.0 0.0]]
expect "low tone in its own bin" [dict get $low 5] 0.0 0.01
expect "low tone not mirrored" [expr {[dict get $low 2043] < -150}] 1
set spurred [model_test_spectrum [model_test_record 4096 1001 100.0 0.0 1500 1.0]]
expect "tone of peak 100 at -2.14 dBFS" [dict get $spurred 1001] [expr {20.0 * log10(100.0 / 128)}] 0.01
expect "spur of peak 1 at -42.14 dBFS" [dict get $spurred 1500] [expr {20.0 * log10(1.0 / 128)}] 0.01
expect_error "spectrum of a garbled record fails" {model_test_spectrum [lreplace [model_test_record 64 5 100.0 0.0] 3 3 x]} "*non-numeric*"
expect_error "spectrum of 3000 samples fails" {model_test_spectrum [model_test_record 3000 5 100.0 0.0]} "*not a power of 2*"
set spectrum_path [file join $root build tests spectrum command.txt]
file delete $spectrum_path
set status [catch {exec tclsh [file join $root scripts sndr.tcl] spectrum [file join $cases model_codes_garbled.txt] $spectrum_path 2>@1} output]
expect "spectrum command with a garbled file fails" $status 1
expect "spectrum command with a garbled file writes nothing" [file exists $spectrum_path] 0
set status [catch {exec tclsh [file join $root scripts sndr.tcl] spectrum [file join $cases model_no_such_file.txt] $spectrum_path 2>@1} output]
expect "spectrum command with a missing file fails" $status 1

puts "== unit count of the DAC copy"
source [file join $root scripts characterise.tcl]
proc model_test_units {path} {
    set saved [expr {[info exists ::env(SIGNOFF_NETLIST)] ? $::env(SIGNOFF_NETLIST) : ""}]
    set ::env(SIGNOFF_NETLIST) $path
    set failed [catch {characterise::units} result]
    set ::env(SIGNOFF_NETLIST) $saved
    if {$failed} {
        error $result
    }
    return $result
}
set counts [model_test_units [file join $root spice sar_cdac.spice]]
expect "the project's copy has 128 units on bit 7" [dict get $counts 7] 128
expect "the project's copy has 1 unit on bit 0" [dict get $counts 0] 1
expect "the project's copy has 1 dummy" [dict get $counts D] 1
set small [model_test_units [file join $cases cdac_units_small.spice]]
expect "units are counted by the plate they connect to (bit 7)" [dict get $small 7] 3
expect "units are counted by the plate they connect to (bit 6)" [dict get $small 6] 1
expect "a plate without units counts 0" [dict get $small 0] 0
expect "units outside sar_cdac are not counted" [dict get $small 5] 1
expect_error "a unit on a net that is no plate fails" {model_test_units [file join $cases cdac_units_stray.spice]} "*SPINE*no plate*"
expect_error "units of two sizes fail" {model_test_units [file join $cases cdac_units_sizes.spice]} "*differ in size*"
expect_error "a copy without units fails" {model_test_units [file join $cases cdac_units_none.spice]} "*no units*"
expect_error "a netlist without sar_cdac fails" {model_test_units [file join $cases ramp_codes.txt]} "*0 sar_cdac*"
expect_error "a missing netlist fails" {model_test_units [file join $cases no_such_netlist.spice]} "*no_such_netlist*"
