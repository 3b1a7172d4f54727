# Model parameters from same-corner block runs

namespace eval characterise {
    variable root [file normalize [file join [file dirname [info script]] ..]]

    # Units moved on each copy by the first trial, from 224 at VREF while sampling to 128
    variable trial_units 96

    # Residues of the delay runs, and the one the delay fit is quoted at
    variable residues {1e-3 4e-3 16e-3}
    variable residue_ref 4e-3

    # Stands for a stage that never reports at the operating point
    variable no_decision 1.0

    # Source impedance of the input, per side
    variable source_resistance 1000.0

    # Lower edge of the comparator noise band
    # Flicker noise below it acts on a record as a slow offset, so it is left out.
    variable noise_start 1e3

    # Least transconductance of a pair that is evaluating
    # The weakest pair, the low-power NAND3 stage at the slow corner, has about 0.3 uS at the
    # start of evaluation. A pinned or EVAL net that misses the pair leaves it with none.
    variable least_transconductance 1e-8
}

# Read a required environment variable
proc characterise::environment {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "characterise: $name is not set"
    }
    return $::env($name)
}

# Copy a bench deck into the run folder with its paths filled in
proc characterise::prepare {deck name replacements} {
    variable root
    set handle [open [file join $root benches $deck] r]
    set text [read $handle]
    close $handle
    set text [string map [list \
        {$SIGNOFF_HEADER} [environment SIGNOFF_HEADER] \
        {$SIGNOFF_NETLIST} [environment SIGNOFF_NETLIST] \
        {$ROOT} $root] $text]
    foreach {pattern replacement} $replacements {
        if {![regsub -line -- $pattern $text $replacement text]} {
            error "characterise: $deck has no line matching '$pattern'"
        }
    }
    set path [file join [environment SIGNOFF_DIR] $name.sp]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# Run one deck in ngspice and return its printed 'name = value' pairs
proc characterise::simulate {path} {
    set log [file rootname $path].log
    puts "characterise: running [file tail $path]"
    if {[catch {exec ngspice -b $path > $log 2>@1} message]} {
        error "characterise: ngspice failed on [file tail $path], see $log"
    }
    set handle [open $log r]
    set text [read $handle]
    close $handle
    if {[regexp -line {^(Error|ERROR).*} $text line] && ![string match "*out of interval*" $line]} {
        error "characterise: [file tail $path] reported '$line'"
    }
    set values [dict create]
    foreach line [split $text "\n"] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s+=\s+(\S+)} $line -> name number]
                && [string is double -strict $number]} {
            dict set values $name $number
        }
        if {[regexp {^residue_(\d) delay = (\S+) q = (\S+)} $line -> index delay q]} {
            dict set values delay_$index $delay
            dict set values q_$index $q
        }
        if {[regexp {^Total analysis time \(seconds\) = (\S+)} $line -> seconds]} {
            dict incr values cpu_runs
            puts "characterise: [file tail $path] took $seconds s"
        }
    }
    return $values
}

# Pick a required figure
proc characterise::pick {values name} {
    if {![dict exists $values $name]} {
        error "characterise: run printed no $name"
    }
    return [dict get $values $name]
}

# Count the units on each plate of one DAC copy in the netlist being simulated
# A unit is counted on the bottom-plate pin it connects to, whatever its name. A plate may hold no
# unit, but every unit must have the same size, because the model scales all of them by one
# capacitance.
proc characterise::units {} {
    set path [environment SIGNOFF_NETLIST]
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set counts [dict create 7 0 6 0 5 0 4 0 3 0 2 0 1 0 0 0 D 0]
    set found 0
    set inside 0
    set size {}
    foreach line [split $text "\n"] {
        if {[regexp -nocase {^\.subckt\s+sar_cdac\s} $line]} {
            set inside 1
            incr found
        } elseif {[regexp -nocase {^\.ends} $line]} {
            set inside 0
        } elseif {$inside && [regexp -nocase {^X\S+\s+TOP\s+(\S+)\s+sky130_fd_pr__cap_mim_m3_1\s+(.*)$} $line -> node rest]} {
            if {![regexp -nocase {^B([0-7D])$} $node -> plate]} {
                error "characterise: a unit of sar_cdac in $path connects to $node, which is no plate"
            }
            if {$size eq ""} {
                set size [string trim $rest]
            } elseif {[string trim $rest] ne $size} {
                error "characterise: units of sar_cdac in $path differ in size ('$size', '[string trim $rest]')"
            }
            dict incr counts [string toupper $plate]
        }
    }
    if {$found != 1} {
        error "characterise: $path holds $found sar_cdac subcircuits, expected one"
    }
    if {$size eq ""} {
        error "characterise: no units in sar_cdac in $path"
    }
    return $counts
}

# Fit delay = reference + slope * ln(residue_ref / residue) to the decided points
proc characterise::fit_delay {points} {
    variable residue_ref
    variable no_decision
    set count [llength $points]
    if {$count < 2} {
        return [list $no_decision 0.0]
    }
    set sx 0.0
    set sy 0.0
    set sxx 0.0
    set sxy 0.0
    foreach point $points {
        lassign $point residue delay
        set x [expr {log($residue_ref / $residue)}]
        set sx [expr {$sx + $x}]
        set sy [expr {$sy + $delay}]
        set sxx [expr {$sxx + $x * $x}]
        set sxy [expr {$sxy + $x * $delay}]
    }
    set slope [expr {($count * $sxy - $sx * $sy) / ($count * $sxx - $sx * $sx)}]
    set reference [expr {($sy - $slope * $sx) / $count}]
    return [list $reference $slope]
}

# Characterise at the corner and write the parameter file
proc characterise::run {output} {
    variable trial_units
    variable residues
    variable residue_ref
    variable no_decision
    variable source_resistance
    variable least_transconductance
    variable noise_start

    set vdd [environment SIGNOFF_VDD]
    set vref [environment SIGNOFF_VREF]
    set corner [environment SIGNOFF_CORNER]
    set cm_pos 0.5
    set vcm [expr {0.25 + $cm_pos * ($vdd - 0.5)}]

    # Sampler and DAC
    set counts [units]
    set total 0
    dict for {plate count} $counts {
        incr total $count
    }
    set core [simulate [prepare model_core.sp model_core [list {^\.param cm_pos=.*$} ".param cm_pos=$cm_pos"]]]
    set unit [expr {[pick $core copy_capacitance] / $total}]
    set step [pick $core trial_step]
    set vref_settled [pick $core vref_settled]
    set copy [expr {-$trial_units * $unit * $vref_settled / $step}]
    set parasitic [expr {$copy - $total * $unit}]
    set sampler [expr {[pick $core track_tau] / $copy - 2.0 * $source_resistance}]
    set pedestal_high [pick $core pedestal_high]
    set pedestal_low [pick $core pedestal_low]
    set operating [expr {$vcm + ($pedestal_high + $pedestal_low) / 2.0 + $step}]
    puts [format "characterise: unit %.3f fF, parasitic %.2f fF a copy, sampler %.0f ohm, operating point %.3f V" \
        [expr {$unit * 1e15}] [expr {$parasitic * 1e15}] $sampler $operating]

    # Comparator stages alone, each strength
    set delays [dict create]
    set integrations [dict create]
    set reference_index [lsearch -exact -real $residues $residue_ref]
    if {$reference_index < 0} {
        error "characterise: residue_ref $residue_ref is not one of the delay runs' residues"
    }
    foreach mode {fast lp} fast {1 0} {
        foreach stage {nand3 nor3} index {0 1} {
            set name model_comparator_${mode}_$stage
            set replacements [list {^\.param stage=.*$} ".param stage=$index fast=$fast operating=$operating"]
            lappend replacements {^\.param residue1=.*$} \
                ".param residue1=[lindex $residues 0] residue2=[lindex $residues 1] residue3=[lindex $residues 2]"
            set timed [simulate [prepare model_comparator.sp $name $replacements]]
            set points {}
            for {set i 1} {$i <= 3} {incr i} {
                set delay [pick $timed delay_$i]
                set q [pick $timed q_$i]
                if {$delay > 0 && $q < $vdd / 2.0} {
                    error "characterise: $mode $stage decided the wrong way at [lindex $residues [expr {$i - 1}]] V"
                }
                if {$delay > 0} {
                    lappend points [list [lindex $residues [expr {$i - 1}]] $delay]
                }
            }
            dict set delays $mode $stage [fit_delay $points]
            dict set integrations $mode $stage [pick $timed integration_[expr {$reference_index + 1}]]
            puts "characterise: $mode $stage delays [join $points {, }]"
        }
    }

    # Estimate each reporting stage's noise over the band of its integration at residue_ref
    # An integration over a time T passes white noise in a band of 1/(2 T).
    set noises [dict create]
    foreach mode {fast lp} fast {1 0} {
        foreach stage {nand3 nor3} index {0 1} {
            set reference [lindex [dict get $delays $mode $stage] 0]
            if {$reference >= $no_decision} {
                dict set noises $mode $stage 0.0
                puts "characterise: $mode $stage never reports, noise left at 0"
                continue
            }
            set integration [dict get $integrations $mode $stage]
            if {$integration <= 0} {
                error "characterise: $mode $stage reports but its pair never moved a quarter of VDD at $residue_ref V"
            }
            set bandwidth [expr {1.0 / (2.0 * $integration)}]
            set name model_noise_${mode}_$stage
            set replacements [list {^\.param stage=.*$} ".param stage=$index fast=$fast operating=$operating"]
            lappend replacements {^\.param start=.*$} [format ".param start=%g bandwidth=%g" $noise_start $bandwidth]
            set noisy [simulate [prepare model_noise.sp $name $replacements]]

            # Check the pair conducts and has gain
            # A misspelt pinned or EVAL net leaves the pair unpinned or precharged without any
            # ngspice error, and only its vanishing transconductance shows it.
            if {[pick $noisy gm_start] < $least_transconductance} {
                error "characterise: $mode $stage pair has no gain (transconductance [pick $noisy gm_start] S)"
            }
            dict set noises $mode $stage [pick $noisy noise_input]
            puts [format "characterise: %s %s noise %.3g V rms (estimate from .noise) over %.3g to %.3g Hz, integration %.3g s, transconductance %.3g S" \
                $mode $stage [pick $noisy noise_input] $noise_start $bandwidth $integration [pick $noisy gm_start]]
        }
    }

    # Write the file
    set handle [open $output w]
    puts $handle "# punch-sar model parameters, written by scripts/characterise.tcl at the $corner corner"
    puts $handle [format "# VDD %s V, VREF %s V, input common mode %.3f V, operating point of the stages %.4f V" $vdd $vref $vcm $operating]
    puts $handle [format "unit_capacitance %.6g" $unit]
    puts $handle [format "parasitic_capacitance %.6g" $parasitic]
    foreach plate {7 6 5 4 3 2 1 0} {
        puts $handle "units_bit$plate [dict get $counts $plate]"
    }
    puts $handle "units_dummy [dict get $counts D]"
    puts $handle [format "source_resistance %.6g" $source_resistance]
    puts $handle [format "sampler_resistance %.6g" $sampler]
    puts $handle [format "dac_time_constant %.6g" [pick $core dac_tau]]
    puts $handle [format "pedestal_high %.6g" $pedestal_high]
    puts $handle [format "pedestal_low %.6g" $pedestal_low]
    puts $handle [format "leakage_high %.6g" [pick $core leakage_high]]
    puts $handle [format "leakage_low %.6g" [pick $core leakage_low]]
    puts $handle [format "residue_ref %.6g" $residue_ref]
    puts $handle [format "residue_max %.6g" [lindex $residues end]]
    puts $handle [format "no_decision %.6g" $no_decision]
    puts $handle "# Offsets are zero because the corner runs carry no mismatch."
    puts $handle "# Comparator noise is an estimate from .noise, referred to the input, of each stage held evaluating"
    puts $handle "# with its outputs at their precharge rail, integrated from $noise_start Hz to 1/(2 T), where T is the"
    puts $handle "# stage's integration time at residue_ref in the delay runs. A stage that never reports keeps 0."
    foreach mode {fast lp} {
        foreach stage {nand3 nor3} {
            lassign [dict get $delays $mode $stage] reference slope
            puts $handle [format "delay_ref_${mode}_$stage %.6g" $reference]
            puts $handle [format "delay_slope_${mode}_$stage %.6g" $slope]
            puts $handle "offset_${mode}_$stage 0"
            set noise [dict get $noises $mode $stage]
            if {$noise > 0} {
                puts $handle "# noise_${mode}_$stage is an estimate from .noise, V rms"
            }
            puts $handle [format "noise_${mode}_$stage %.6g" $noise]
        }
    }
    close $handle
    puts "characterise: wrote $output"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh scripts/characterise.tcl PARAMETER_FILE"
        exit 2
    }
    if {[catch {characterise::run [lindex $argv 0]} message]} {
        puts stderr $message
        exit 1
    }
}
