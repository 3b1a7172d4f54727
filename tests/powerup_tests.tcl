# Power-up measurement tests

source [file join $root scripts powerup.tcl]

# Build a power-up run on a 10 ns grid: ramp to 10 us, reset released at 30.375 us,
# conversions of 0.5 us cycles from 31.625 us, then idle until the stop time.
# Currents are in uA, spikes are {time uA} pairs, wells are {first late} pairs in V.
proc powerup_run {args} {
    set options [dict merge {
        early 0.8 late 0.4 settling {0 0} converting 3.0 spikes {} codes {130 128}
        pwell {0.55 0.60} nwell {0.42 0.43} release 30.375e-6 stop 52e-6 input_lsb 0.3
    } $args]
    dict with options {}
    set supply 1.0
    set ramp 10e-6
    set period 0.5e-6
    set step 10e-9
    set lsb [expr {2 * 0.5 / 256}]
    set first_frame 31.625e-6
    set frames [llength $codes]
    set converted [expr {$first_frame + 10 * $period * $frames}]
    set first_done [expr {$first_frame + 10 * $period}]

    set table [dict create]
    foreach name {time vdd idd reset pwell nwell sample clkc valid dvalid vinp vinn vref d7 d6 d5 d4 d3 d2 d1 d0} {
        dict set table $name {}
    }
    set count [expr {int(round($stop / $step))}]
    for {set index 0} {$index <= $count} {incr index} {
        set time [expr {$index * $step}]
        set up [expr {min(1.0, $time / $ramp)}]

        # Supply current by phase, with any spike on its own sample
        if {$time < $ramp} {
            set current 20.0
        } elseif {$time < [lindex $settling 0]} {
            set current [lindex $settling 1]
        } elseif {$time < $first_frame} {
            set current $early
        } elseif {$time < $converted} {
            set current $converting
        } else {
            set current $late
        }
        foreach {at height} [join $spikes] {
            if {abs($time - $at) < $step / 2} {
                set current $height
            }
        }

        # Frame signals, as the conversion tests build them
        set sample 0.0
        set clkc 0.0
        set valid 0.0
        set dvalid 0.0
        set code 0
        set local [expr {$time - $first_frame}]
        if {$local >= 0 && $time < $converted} {
            set frame [expr {int($local / (10 * $period))}]
            set local [expr {$local - $frame * 10 * $period}]
            set cycle [expr {int($local / $period)}]
            set phase [expr {$local - $cycle * $period}]
            set sample [expr {$cycle == 0 ? $supply : 0.0}]
            if {$cycle >= 1 && $cycle <= 8 && $phase >= $period / 2} {
                set clkc $supply
                if {$phase - $period / 2 >= 40e-9} {
                    set valid $supply
                }
            }
            if {$cycle == 9} {
                set dvalid $supply
                set code [lindex $codes $frame]
            }
        }

        dict lappend table time $time
        dict lappend table vdd [expr {$supply * $up}]
        dict lappend table idd [expr {-$current * 1e-6}]
        dict lappend table reset [expr {$time >= $release ? $supply : 0.0}]
        dict lappend table pwell [expr {$time < $first_done ? [lindex $pwell 0] : [lindex $pwell 1]}]
        dict lappend table nwell [expr {$time < $first_done ? [lindex $nwell 0] : [lindex $nwell 1]}]
        dict lappend table sample $sample
        dict lappend table clkc $clkc
        dict lappend table valid $valid
        dict lappend table dvalid $dvalid
        dict lappend table vinp [expr {0.5 + $input_lsb * $lsb / 2}]
        dict lappend table vinn [expr {0.5 - $input_lsb * $lsb / 2}]
        dict lappend table vref [expr {0.5 * $up}]
        for {set bit 0} {$bit < 8} {incr bit} {
            dict lappend table d$bit [expr {($code >> $bit) & 1 ? $supply : 0.0}]
        }
    }
    return $table
}

puts "== power-up idle current"
expect "delivered current is positive" [powerup::supply_ua [dict create idd {-2.5e-6}]] 2.5 1e-9
set run [powerup_run]
set measured [powerup::currents $run 5e-6]
expect "idle current before release" [dict get $measured idle_ua] 0.8 1e-6
expect "idle current at the end" [dict get $measured late_ua] 0.4 1e-6
expect "idle ratio, early over late" [dict get $measured ratio] 2.0 1e-6
expect "ramp end found" [dict get $measured span ramp_end] 10e-6 1e-8
expect "reset release found" [dict get $measured span release] 30.375e-6 1e-8
set measured [powerup::currents [powerup_run early 0.3 late 0.9] 5e-6]
expect "idle ratio, lower first" [dict get $measured ratio] [expr {1.0 / 3}] 1e-6
set measured [powerup::currents [powerup_run settling {25e-6 6.0}] 5e-6]
expect "settling before the window left out" [dict get $measured idle_ua] 0.8 1e-6
set measured [powerup::currents [powerup_run settling {27.875e-6 6.0}] 5e-6]
expect "settling inside the window counted" [dict get $measured idle_ua] 3.4 1e-2

puts "== power-up peak current"
set measured [powerup::currents [powerup_run spikes {{12e-6 50} {20e-6 30}}] 5e-6]
expect "peak, larger first" [dict get $measured peak_ua] 50 1e-9
set measured [powerup::currents [powerup_run spikes {{12e-6 30} {20e-6 50}}] 5e-6]
expect "peak, larger last" [dict get $measured peak_ua] 50 1e-9
set measured [powerup::currents [powerup_run spikes {{5e-6 80} {20e-6 40}}] 5e-6]
expect "peak during the ramp left out" [dict get $measured peak_ua] 40 1e-9
set measured [powerup::currents [powerup_run] 5e-6]
expect "peak while converting" [dict get $measured peak_ua] 3.0 1e-9
expect "peak in reset" [dict get $measured peak_reset_ua] 0.8 1e-9
set measured [powerup::currents [powerup_run spikes {{29e-6 9} {35e-6 12}}] 5e-6]
expect "peak in reset, larger after release" [dict get $measured peak_reset_ua] 9 1e-9
expect "peak after the ramp, larger after release" [dict get $measured peak_ua] 12 1e-9
set measured [powerup::currents [powerup_run spikes {{29e-6 12} {35e-6 9}}] 5e-6]
expect "peak in reset, larger before release" [dict get $measured peak_reset_ua] 12 1e-9

puts "== power-up well bias"
set run [powerup_run]
set first [dict get [lindex [conversion::analyse $run] 0] sampled]
set wells [powerup::wells $run 5e-6 $first]
expect "first sampling instant" $first 32.125e-6 1e-8
expect "p-well shift keeps its sign" [dict get $wells pwell shift_mv] -50 1e-6
expect "n-well late value" [dict get $wells nwell late] 0.43 1e-9
expect "largest shift, p-well larger" [dict get $wells shift_mv] 50 1e-6
set wells [powerup::wells [powerup_run pwell {0.60 0.59} nwell {0.47 0.43}] 5e-6 $first]
expect "largest shift, n-well larger" [dict get $wells shift_mv] 40 1e-6

puts "== power-up report"
set lines [printed {powerup::report [powerup_run]}]
expect "idle figure printed" [figure $lines idle_ua] 0.8 1e-4
expect "ratio figure printed" [figure $lines idle_ratio] 2.0 1e-3
expect "well shift printed" [figure $lines well_shift_mv] 50 1e-2
expect "two conversions counted" [figure $lines conversions] 2
expect "first code error, worse first" [figure $lines code_error_lsb] 1.7 1e-3
set lines [printed {powerup::report [powerup_run codes {128 130}]}]
expect "first code error, worse last" [figure $lines code_error_lsb] 0.0 1e-3
set lines [printed {powerup::report [powerup_run codes {127 128}]}]
expect "first code one low" [figure $lines code_error_lsb] 0.3 1e-3
set lines [printed {powerup::report [powerup_run codes {127} input_lsb -0.3]}]
expect "negative input in its bin" [figure $lines code_error_lsb] 0.0 1e-3

puts "== power-up failures"
expect_error "a reset never released fails" {powerup::currents [powerup_run release 60e-6] 5e-6} \
    "reset is released 0 times*"
expect_error "a release inside the ramp window fails" {powerup::currents [powerup_run release 12e-6] 5e-6} \
    "*within the 5.000 us idle window"
expect_error "a run cut short after the hand-off fails" {powerup::currents [powerup_run stop 44e-6] 5e-6} \
    "*within the 5.000 us idle window"
expect_error "a run with no hand-off fails" {powerup::currents [powerup_run codes {}] 5e-6} \
    "*no finished hand-off"
expect_error "no late idle current fails" {powerup::currents [powerup_run late 0] 5e-6} "*no ratio*"
expect_error "a run without supply fails" {
    set unpowered [powerup_run]
    dict set unpowered vdd [lmap value [dict get $unpowered vdd] {expr {0.0}}]
    powerup::currents $unpowered 5e-6
} "the supply ends at 0.0 V"

puts "== power-up fixture columns"
set idle_case [waveform::read_table [file join $cases powerup_idle.txt]]
set renamed [powerup::from_fixture $idle_case]
set measured [powerup::currents $renamed 5e-6]
expect "case idle current" [dict get $measured idle_ua] 1.0 1e-6
expect "case late idle current" [dict get $measured late_ua] 0.5 1e-6
expect "case peak current" [dict get $measured peak_ua] 7.5 1e-6
expect "case p-well column" [lindex [dict get $renamed pwell] end] 0.6 1e-9
expect_error "case without the supply current fails" {
    powerup::from_fixture [waveform::read_table [file join $cases powerup_no_current.txt]]
} "*no column 'i(vdda)'*"
expect_error "garbled case fails" {waveform::read_table [file join $cases powerup_garbled.txt]} \
    "*is not a number"
