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
