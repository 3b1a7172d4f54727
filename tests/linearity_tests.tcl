# Ramp linearity tests

source [file join $root scripts linearity.tcl]

# Hits of an ideal ramp, 16 a code and 144 at each end, with some codes given other counts
proc linearity_test_hits {{changes {}}} {
    set hits [lrepeat 256 16]
    lset hits 0 144
    lset hits 255 144
    dict for {code count} $changes {
        lset hits $code $count
    }
    return $hits
}

# Codes of a rising ramp with the given hits, and its inputs in volts at 1/16 LSB a sample, LSB 1/256 V
proc linearity_test_ramp {hits} {
    set record {}
    set inputs {}
    set lsb [expr {1.0 / 256}]
    for {set code 0} {$code < 256} {incr code} {
        for {set i 0} {$i < [lindex $hits $code]} {incr i} {
            lappend inputs [expr {(-136.0 + ([llength $record] + 0.5) / 16.0) * $lsb}]
            lappend record $code
        }
    }
    return [list $record $inputs]
}

# Write lines to a file in the test folder
proc linearity_test_file {name lines} {
    global root
    set folder [file join $root build tests linearity]
    file mkdir $folder
    set path [file join $folder $name]
    set handle [open $path w]
    puts $handle [join $lines "\n"]
    close $handle
    return $path
}

# Lines of a written file
proc linearity_test_lines {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return [split [string trim $text] "\n"]
}

puts "== linearity of known histograms"
set ideal [linearity::analyse [linearity_test_hits]]
expect "ideal ramp, largest DNL" [dict get $ideal dnl_max] 0.0 1e-12
expect "ideal ramp, smallest DNL" [dict get $ideal dnl_min] 0.0 1e-12
expect "ideal ramp, largest INL" [dict get $ideal inl_max] 0.0 1e-12
expect "ideal ramp, smallest INL" [dict get $ideal inl_min] 0.0 1e-12
expect "ideal ramp, no missing code" [dict get $ideal missing_codes] 0
expect "ideal ramp, hits a code" [dict get $ideal hits_per_code] 16.0 1e-12
expect "twice the hits a code" [dict get [linearity::analyse [lmap count [linearity_test_hits] {expr {2 * $count}}]] hits_per_code] 32.0 1e-12
expect "end codes left out of the width" [dict get [linearity::analyse [linearity_test_hits {0 1 255 900}]] dnl_max] 0.0 1e-12

set wide_low [linearity::analyse [linearity_test_hits {100 32}]]
expect "double code, its DNL" [lindex [dict get $wide_low dnl] 99] [expr {508.0 / 255 - 1}] 1e-9
expect "double code, the others' DNL" [lindex [dict get $wide_low dnl] 98] [expr {-1.0 / 255}] 1e-9
expect "double code, largest DNL" [dict get $wide_low dnl_max] 0.992157 1e-6
expect "double code, INL into it" [lindex [dict get $wide_low inl] 99] [expr {-99.0 / 255}] 1e-9
expect "double code, INL out of it" [lindex [dict get $wide_low inl] 100] [expr {154.0 / 255}] 1e-9
expect "double code low, largest INL" [dict get $wide_low inl_max] 0.603922 1e-6
expect "double code low, smallest INL" [dict get $wide_low inl_min] -0.388235 1e-6
expect "double code low, worst INL positive" [dict get $wide_low inl_worst] 0.603922 1e-6
expect "INL back to 0 at the last transition" [lindex [dict get $wide_low inl] end] 0.0 1e-9
set wide_high [linearity::analyse [linearity_test_hits {200 32}]]
expect "double code high, largest INL" [dict get $wide_high inl_max] [expr {54.0 / 255}] 1e-9
expect "double code high, smallest INL" [dict get $wide_high inl_min] [expr {-199.0 / 255}] 1e-9
expect "double code high, worst INL negative" [dict get $wide_high inl_worst] [expr {-199.0 / 255}] 1e-9

set missing [linearity::analyse [linearity_test_hits {50 0}]]
expect "missing code, its DNL" [lindex [dict get $missing dnl] 49] -1.0 1e-9
expect "missing code, smallest DNL" [dict get $missing dnl_min] -1.0 1e-9
expect "missing code, the others' DNL" [dict get $missing dnl_max] [expr {254.0 / 253 - 1}] 1e-9
expect "missing code counted" [dict get $missing missing_codes] 1
expect "missing code, INL out of it" [lindex [dict get $missing inl] 50] [expr {49 * (254.0 / 253 - 1) - 1}] 1e-9
expect "two missing codes counted" [dict get [linearity::analyse [linearity_test_hits {50 0 51 0}]] missing_codes] 2

puts "== worst DNL in both orders"
set width [expr {(252 * 16 + 44) / 254.0}]
expect "wider code first" [dict get [linearity::analyse [linearity_test_hits {1 24 254 20}]] dnl_max] [expr {24 / $width - 1}] 1e-9
expect "wider code last" [dict get [linearity::analyse [linearity_test_hits {1 20 254 24}]] dnl_max] [expr {24 / $width - 1}] 1e-9
set width [expr {(252 * 16 + 20) / 254.0}]
expect "narrower code first" [dict get [linearity::analyse [linearity_test_hits {1 8 254 12}]] dnl_min] [expr {8 / $width - 1}] 1e-9
expect "narrower code last" [dict get [linearity::analyse [linearity_test_hits {1 12 254 8}]] dnl_min] [expr {8 / $width - 1}] 1e-9
set width [expr {(252 * 16 + 36) / 254.0}]
expect "worst DNL wide, wide first" [dict get [linearity::analyse [linearity_test_hits {10 32 20 4}]] dnl_worst] [expr {32 / $width - 1}] 1e-9
expect "worst DNL wide, wide last" [dict get [linearity::analyse [linearity_test_hits {10 4 20 32}]] dnl_worst] [expr {32 / $width - 1}] 1e-9
set width [expr {(252 * 16 + 24) / 254.0}]
expect "worst DNL narrow, missing first" [dict get [linearity::analyse [linearity_test_hits {10 0 20 24}]] dnl_worst] -1.0 1e-9
expect "worst DNL narrow, missing last" [dict get [linearity::analyse [linearity_test_hits {10 24 20 0}]] dnl_worst] -1.0 1e-9

puts "== histogram inputs"
expect_error "end code never reached fails" {linearity::analyse [linearity_test_hits {0 0}]} "*never reached code 0"
expect_error "top code never reached fails" {linearity::analyse [linearity_test_hits {255 0}]} "*never reached code 255"
expect_error "short histogram fails" {linearity::analyse [lrange [linearity_test_hits] 1 end]} "*255 codes, expected 256"
expect_error "code 256 fails" {linearity::histogram {0 12 256}} "*'256' is not a code"
expect "histogram counts codes" [lrange [linearity::histogram {3 1 3 0}] 0 4] {1 1 0 2 0}

puts "== transitions of a ramp"
lassign [linearity_test_ramp [linearity_test_hits]] record inputs
set levels [linearity::transitions $record $inputs]
expect "ideal ramp, 255 transitions" [llength $levels] 255
expect "transition into code 128 at 0 V" [lindex $levels 127] 0.0 1e-9
expect "transition into code 192 at +64 LSB" [lindex $levels 191] 0.25 1e-9
expect "transition into code 1 at -127 LSB" [lindex $levels 0] [expr {-127.0 / 256}] 1e-9
expect "transition into code 255 at +127 LSB" [lindex $levels 254] [expr {127.0 / 256}] 1e-9
lassign [linearity_test_ramp [linearity_test_hits {100 32}]] record inputs
set levels [linearity::transitions $record $inputs]
expect "double code, transition into it" [lindex $levels 99] [expr {-28.0 / 256}] 1e-9
expect "double code, transition out of it" [lindex $levels 100] [expr {-26.0 / 256}] 1e-9
expect_error "falling inputs fail" {linearity::transitions [lreverse $record] [lreverse $inputs]} "*not a rising ramp"
expect_error "one input short fails" {linearity::transitions $record [lrange $inputs 1 end]} "*4367 inputs for 4368 codes"

puts "== linearity files"
lassign [linearity_test_ramp [linearity_test_hits {100 32}]] record inputs
set codes_path [linearity_test_file codes.txt $record]
set inputs_path [linearity_test_file inputs.txt [lmap input $inputs {format %.9f $input}]]
set table_path [file join [file dirname $codes_path] table.txt]
file delete $table_path
set status [catch {exec tclsh [file join $root scripts linearity.tcl] $codes_path $table_path $inputs_path 2>@1} output]
expect "command line passes" $status 0
expect "command line prints the largest DNL" [figure [split $output "\n"] dnl_max] 0.992 1e-3
expect "command line prints the worst INL" [figure [split $output "\n"] inl_worst] 0.604 1e-3
set table [linearity_test_lines $table_path]
expect "table has a header and 256 codes" [llength $table] 257
expect "table line of code 0" [lindex $table 1] "0 144 - - -"
expect "table line of the double code" [lindex $table 101] "100 32 0.9922 -0.3882 -0.1093750"
expect "table line after it" [lindex $table 102] "101 16 -0.0039 0.6039 -0.1015625"
expect "table line of code 255" [lindex $table 256] "255 144 - 0.0000 0.5000000"
set result [linearity::analyse [linearity::histogram $record]]
linearity::write_table $table_path $record $result
expect "table without inputs has four columns" [lindex [linearity_test_lines $table_path] 101] "100 32 0.9922 -0.3882"
set lines [printed {linearity::print $result}]
expect "worst DNL printed" [figure $lines dnl_worst] 0.992 1e-3
expect "missing codes printed" [figure $lines missing_codes] 0

expect_error "missing code file fails" {linearity::read_codes [file join $cases linearity_no_such_file.txt]} "*cannot read*"
expect_error "garbled code fails" {linearity::read_codes [linearity_test_file garbled.txt {0 1 2x 3}]} "*line 3 * is not a code: '2x'"
expect_error "negative code fails" {linearity::read_codes [linearity_test_file negative.txt {0 -1}]} "*line 2 * is not a code*"
expect_error "code 256 in a file fails" {linearity::read_codes [linearity_test_file range.txt {0 256}]} "*line 2 * is not a code*"
expect_error "empty code file fails" {linearity::read_codes [linearity_test_file empty.txt {}]} "*holds no codes"
expect "leading zero read as decimal" [linearity::read_codes [linearity_test_file decimal.txt {010 09}]] {10 9}
expect_error "missing input file fails" {linearity::read_inputs [file join $cases linearity_no_such_file.txt]} "*cannot read*"
expect_error "input of nan fails" {linearity::read_inputs [linearity_test_file nan.txt {-0.1 nan 0.1}]} "*line 2 * is not a number: 'nan'"
expect_error "garbled input fails" {linearity::read_inputs [linearity_test_file inputs_garbled.txt {-0.1 0.0 0,1}]} "*line 3 * is not a number*"
set status [catch {exec tclsh [file join $root scripts linearity.tcl] [file join $cases linearity_no_such_file.txt] $table_path 2>@1} output]
expect "command line with a missing file fails" $status 1
set status [catch {exec tclsh [file join $root scripts linearity.tcl] [file join [file dirname $codes_path] garbled.txt] $table_path 2>@1} output]
expect "command line with a garbled file fails" $status 1
set status [catch {exec tclsh [file join $root scripts linearity.tcl] $codes_path $table_path [file join [file dirname $codes_path] nan.txt] 2>@1} output]
expect "command line with garbled inputs fails" $status 1
set status [catch {exec tclsh [file join $root scripts linearity.tcl] $codes_path 2>@1} output]
expect "command line without an output fails" $status 1
