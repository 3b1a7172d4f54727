# Comparator layout

addpath $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/mag
file mkdir build/layout
drc off
units internal
snap internal
load sar_comparator -silent
box values 0 0 0 0

# Paint one rectangle, coordinates in um, reflected about the axis while flip is set
set flip 0
proc rect {layer x1 y1 x2 y2} {
    global flip axis
    if {$flip} {
        lassign [list [expr {2 * $axis - $x2}] [expr {2 * $axis - $x1}]] x1 x2
    }
    set c {}
    foreach v [list $x1 $y1 $x2 $y2] {
        lappend c [expr {round($v * 200)}]
    }
    box values {*}$c
    paint $layer
}

# Draw a left-half body, then its mirror image on the right
proc twice {body} {
    global flip
    foreach flip {0 1} {
        uplevel 1 $body
    }
    set flip 0
}

# Draw wires centred on a line
proc hwire {layer y x1 x2 {w 0.14}} {
    rect $layer [expr {min($x1, $x2) - $w / 2}] [expr {$y - $w / 2}] \
        [expr {max($x1, $x2) + $w / 2}] [expr {$y + $w / 2}]
}
proc vwire {layer x y1 y2 {w 0.14}} {
    rect $layer [expr {$x - $w / 2}] [expr {min($y1, $y2) - $w / 2}] \
        [expr {$x + $w / 2}] [expr {max($y1, $y2) + $w / 2}]
}

# Draw a path of horizontal and vertical wires through x y pairs
proc path {layer points {w 0.14}} {
    for {set i 0} {$i + 3 < [llength $points]} {incr i 2} {
        lassign [lrange $points $i [expr {$i + 3}]] x1 y1 x2 y2
        if {$x1 == $x2} {
            vwire $layer $x1 $y1 $y2 $w
        } else {
            hwire $layer $y1 $x1 $x2 $w
        }
    }
}

# Draw contacts with their metal pads
proc pad {layer x y wide tall} {
    rect $layer [expr {$x - $wide / 2}] [expr {$y - $tall / 2}] [expr {$x + $wide / 2}] [expr {$y + $tall / 2}]
}
proc mcon {x y {tall 0.32}} {
    pad metal1 $x $y 0.32 $tall
    pad viali $x $y 0.17 0.17
}
proc via1 {x y {tall 0.32}} {
    pad metal1 $x $y 0.32 $tall
    pad metal2 $x $y 0.32 $tall
    pad via1 $x $y 0.26 0.26
}
proc via2 {x y} {
    pad metal2 $x $y 0.37 0.37
    pad metal3 $x $y 0.33 0.33
    pad via2 $x $y 0.28 0.28
}

# List the contact points of the kit cells' pins, in cell coordinates
# YH is a second point, clear of the wiring that passes the first one.
array set access {
    nand3_1       {A {1.60 1.16} B {1.10 1.16} C {0.24 1.16} Y {0.68 2.0}}
    nand3_4       {A {5.40 1.175} B {2.76 1.175} C {0.90 1.175} Y {4.56 2.0}}
    nor3_1        {A {1.62 1.16} B {0.80 1.16} C {0.255 1.16} Y {0.255 1.9}}
    nor3_4        {A {0.96 1.18} B {2.89 1.18} C {4.31 1.175} Y {3.60 0.815}}
    nand4_1       {A {2.095 1.08} B {1.30 1.16} C {0.70 0.60} D {0.25 1.16} Y {0.68 2.0}}
    inv_1         {A {0.485 1.195} Y {0.885 1.9} YH {0.885 2.2}}
    inv_2         {A {0.27 1.2} Y {0.69 1.9}}
    nor2_1        {A {1.12 1.2} B {0.30 1.2} Y {0.26 2.0}}
    nand2_1       {A {1.11 1.2} B {0.26 1.19} Y {0.70 1.9}}
    o211ai_1      {A1 {0.24 1.16} A2 {0.79 1.16} B1 {1.55 1.16} C1 {2.135 1.35} Y {1.11 1.82}}
    tap_1         {VNB {0.23 0.56} VPB {0.23 1.9}}
    tapvpwrvgnd_1 {}
}
array set width {
    nand3_1 1.84  nand3_4 6.44  nor3_1 1.84  nor3_4 5.98  nand4_1 2.30  inv_1 1.38
    inv_2 1.38  nor2_1 1.38  nand2_1 1.38  o211ai_1 2.76  tap_1 0.46  tapvpwrvgnd_1 0.46
}

# Place a row of cells centred on the axis, a flipped row with its VPWR rail at y0
proc row {y0 flipped cells} {
    global width placed axis
    set total 0.0
    foreach {name type mirrored} $cells {
        set total [expr {$total + $width($type)}]
    }
    set x [expr {$axis - $total / 2}]
    foreach {name type mirrored} $cells {
        set w $width($type)
        if {$flipped} {
            set orient [expr {$mirrored ? "180" : "v"}]
            set y [expr {$y0 + 2.72}]
        } else {
            set orient [expr {$mirrored ? "h" : ""}]
            set y $y0
        }
        set origin [expr {$mirrored ? $x + $w : $x}]
        getcell sky130_fd_sc_hd__$type {*}$orient child 0 0 parent ${origin}um ${y}um
        identify $name
        set placed($name) [list $type $x $y0 $flipped $mirrored]
        set x [expr {$x + $w}]
    }
    return [list [expr {$axis - $total / 2}] [expr {$axis + $total / 2}]]
}

# Find a pin's contact point in the top cell
proc pin {name p} {
    global access width placed
    lassign $placed($name) type x0 y0 flipped mirrored
    lassign [dict get $access($type) $p] lx ly
    set x [expr {$mirrored ? $x0 + $width($type) - $lx : $x0 + $lx}]
    set y [expr {$flipped ? $y0 + 2.72 - $ly : $y0 + $ly}]
    return [list [expr {round($x * 200) / 200.0}] [expr {round($y * 200) / 200.0}]]
}
proc px {name p} { lindex [pin $name $p] 0 }
proc py {name p} { lindex [pin $name $p] 1 }

# Contact a pin, optionally up to metal2
proc contact {name p {up 0}} {
    lassign [pin $name $p] x y
    mcon $x $y
    if {$up} {
        via1 $x $y
    }
}

# Drop from a metal1 track to a pin on metal2
proc drop {y name p} {
    contact $name $p 1
    lassign [pin $name $p] x from
    vwire metal2 $x $from $y
    via1 $x $y 0.26
}

# Cross a pair's two tracks at the axis, one net jogging on metal1 and its partner on li1
# Nothing else runs on li1 in a channel, so the li1 jog couples to no signal. A strip of li1
# under the metal1 net's own track, strip um from the axis where no drop crosses, gives that
# net the same load. Each length was trimmed until both nets of the pair carried the same
# total in the extracted netlist, so retrim it after changing anything near a crossover.
proc crossover {near far strip length} {
    global axis jog
    set mid [expr {($near + $far) / 2}]
    set left [expr {$axis - $jog}]
    set right [expr {$axis + $jog}]
    path metal1 [list $left $near $left $mid $right $mid $right $far]
    mcon $right $near 0.26
    mcon $left $far 0.26
    path locali [list $right $near $right $mid $left $mid $left $far] 0.17
    mcon [expr {$axis + $strip}] $near 0.26
    hwire locali $near [expr {$axis + $strip - $length / 2}] [expr {$axis + $strip + $length / 2}] 0.17
}

# Set the axis and the rows: NOR3 stage, channel, logic, channel, NAND3 stage
# Each pair's tracks sit 0.7 um apart, so the crossover's jogs clear the partner's contacts.
# The tracks are named for the nets on their left halves. CLKC runs next to the evaluation
# tracks because its span is symmetric.
set axis 16.33
set jog 0.2
set yL 0.0
set lowtrack {
    LOW_P1 3.25  LOW_N1 3.95  LOW_P4 4.35  LOW_N4 5.05
    EVAL1_N 5.45  EVAL4_N 5.85  CLKC 6.25  WON_SET_N 6.65  WON_RESET_N 7.35
}
set yG 7.86
set hightrack {}
foreach {net height} {EVAL4 0.55  EVAL1 0.95  HIGH_P4 1.35  HIGH_N4 2.05  HIGH_P1 2.45  HIGH_N1 3.15} {
    lappend hightrack $net [expr {$yG + 2.72 + $height}]
}
set yH [expr {$yG + 6.38}]
set yinput [expr {$yH + 3.26}]
set ybias [expr {$yH + 3.66}]
array set track [concat $lowtrack $hightrack]

# Place the NOR3 stage row, x4 pair inside the x1 pair, N side left
lassign [row $yL 1 {
    tap_l0 tap_1 0  xdummy_l4a nor3_1 0  xdummy_l1a nor3_1 0  xlow_n1 nor3_1 0
    xlow_n4 nor3_4 0  xlow_p4 nor3_4 1  xlow_p1 nor3_1 1  xdummy_l1b nor3_1 1
    xdummy_l4b nor3_1 1  tap_l1 tap_1 1
}] lx1

# Place the latch, self-stop and clock row, set side left
# Two taps stand between each side and the clock cells, so both sides see the same neighbour.
lassign [row $yG 0 {
    tap_g0 tapvpwrvgnd_1 0  tap_g1 tapvpwrvgnd_1 0  xwon_set inv_1 0  xwon_set_n o211ai_1 0
    xset nand3_1 0  xlow_set_n nor2_1 0  tap_g2 tapvpwrvgnd_1 0  tap_g3 tapvpwrvgnd_1 0
    xeval1_n nand4_1 0  xeval1 inv_1 0  xfast_n inv_1 0  xeval4_n nand4_1 0  xeval4 inv_2 0
    xlatch_q nand2_1 0  xlatch_qb nand2_1 0  xq inv_1 0  xvalid nand2_1 0
    tap_g4 tapvpwrvgnd_1 1  tap_g5 tapvpwrvgnd_1 1  xlow_reset_n nor2_1 1  xreset nand3_1 1
    xwon_reset_n o211ai_1 1  xwon_reset inv_1 1  tap_g6 tapvpwrvgnd_1 1  tap_g7 tapvpwrvgnd_1 1
}] gx1 gx2

# Place the NAND3 stage row, x4 pair inside the x1 pair, P side left
lassign [row $yH 1 {
    tap_h0 tap_1 0  xdummy_h4a nand3_1 0  xdummy_h1a nand3_1 0  xhigh_p1 nand3_1 0
    xhigh_p4 nand3_4 0  xhigh_n4 nand3_4 1  xhigh_n1 nand3_1 1  xdummy_h1b nand3_1 1
    xdummy_h4b nand3_1 1  tap_h1 tap_1 1
}] hx1 hx2

# Isolate the NAND3 p-well with a deep n-well and an n-well ring on VDD
# The deep n-well stops at the row edge, below the row's p+ diffusion (dnwell.5).
set hy1 [expr {$yH + 1.415}]
set hy2 [expr {$yH + 2.83}]
rect dnwell [expr {$hx1 - 1.03}] $yH [expr {$hx2 + 1.03}] [expr {$hy2 + 1.03}]
set rx1 [expr {$hx1 - 1.43}]
set ry1 [expr {$yH - 0.4}]
set rx2 [expr {$hx2 + 1.43}]
set ry2 [expr {$hy2 + 1.43}]
rect nwell $rx1 $ry1 $hx1 $ry2
rect nwell $hx2 $ry1 $rx2 $ry2
rect nwell $rx1 $hy2 $rx2 $ry2
rect nwell $rx1 $ry1 $rx2 $hy1

# Fill the upper channel with n-well, which joins the logic row's well to the ring
# An n-well left apart would have to keep 4.5 um from the deep n-well (nwell.7).
rect nwell [expr {$gx1 - 0.19}] [expr {$yG + 2.5}] [expr {$gx2 + 0.19}] $yH

# Tie the dummies' inputs to their rails
twice {
    foreach name {xdummy_h4a xdummy_h1a} {
        foreach p {A B C} {
            contact $name $p
            vwire metal1 [px $name $p] [py $name $p] [expr {$yH + 2.72}] 0.17
        }
    }
    foreach name {xdummy_l4a xdummy_l1a} {
        foreach p {A B C} {
            contact $name $p
            vwire metal1 [px $name $p] [py $name $p] $yL 0.17
        }
    }
}

# Tap the NAND3 row: n-well to VDD, p-well to PWELL_BIAS
twice {
    contact tap_h0 VPB
    vwire metal1 [px tap_h0 VPB] [py tap_h0 VPB] $yH 0.17
    contact tap_h0 VNB 1
    vwire metal2 [px tap_h0 VNB] [py tap_h0 VNB] $ybias
    via1 [px tap_h0 VNB] $ybias 0.26
    hwire metal1 $ybias [px tap_h0 VNB] $axis
}

# Tap the NOR3 row: substrate to VSS, n-well to NWELL_BIAS
twice {
    contact tap_l0 VNB
    vwire metal1 [px tap_l0 VNB] [py tap_l0 VNB] [expr {$yL + 2.72}] 0.17
    contact tap_l0 VPB 1
    via2 [px tap_l0 VPB] [py tap_l0 VPB]
    hwire metal3 [py tap_l0 VPB] [px tap_l0 VPB] $axis 0.3
}

# Join the supply rails to a VDD and a VSS strap at each end
twice {
    set vdd [expr {$gx1 + 0.23}]
    set vss [expr {$gx1 + 0.69}]
    vwire metal2 $vdd $yL $yH 0.2
    vwire metal2 $vss [expr {$yL + 2.72}] [expr {$yH + 2.72}] 0.2
    foreach y [list $yL $yH] x [list $lx1 $hx1] {
        rect metal1 [expr {$vdd - 0.16}] [expr {$y - 0.24}] [expr {$x + 0.1}] [expr {$y + 0.24}]
        via1 $vdd $y
    }
    foreach y [list [expr {$yL + 2.72}] [expr {$yH + 2.72}]] x [list $lx1 $hx1] {
        rect metal1 [expr {$vss - 0.16}] [expr {$y - 0.24}] [expr {$x + 0.1}] [expr {$y + 0.24}]
        via1 $vss $y
    }
    via1 $vdd [expr {$yG + 2.72}]
    via1 $vss $yG
}

# Fence the pairs' drops to the latch side cells with VSS columns on metal2
# Metal2 couples to the nearest metal2 edge up to 8 um away in this extraction, and the
# clock cells' and WON drops are not mirror images of each other.
twice {
    set x [expr {[lindex $placed(tap_g2) 1] + 0.46}]
    vwire metal2 $x [expr {$track(EVAL1_N) + 0.4}] [expr {$track(HIGH_P4) - 0.23}]
    via1 $x $yG
    set x [expr {[lindex $placed(xset) 1] + 0.44}]
    vwire metal2 $x [expr {$track(LOW_N1) - 0.35}] [expr {$yG + 2.04}]
    via1 $x $yG
}

# Route the NOR3 inputs inside their row
twice {
    contact xlow_n1 A
    contact xlow_n4 A
    hwire metal1 [py xlow_n1 A] [px xlow_n1 A] [px xlow_n4 A]
}

# Route one stage in its channel: the clock to both strengths, and each strength's report to the
# gate that collects it and its cross-coupling input. The x1 report joins its track as the caller's
# script says, because the NOR3 x1 output leaves its cell by a jog.
proc route_stage {clock4 clock1 clockpin cell4 cell1 gate report4 cross4 report1 cross1 join1} {
    global track axis jog
    hwire metal1 $track($clock4) [px $cell4 $clockpin] $axis
    drop $track($clock4) $cell4 $clockpin
    hwire metal1 $track($clock1) [px $cell1 $clockpin] $axis
    drop $track($clock1) $cell1 $clockpin

    hwire metal1 $track($report4) [px $gate A] [expr {$axis - $jog}]
    drop $track($report4) $gate A
    drop $track($report4) $cell4 Y
    hwire metal1 $track($cross4) [px $cell4 B] [expr {$axis - $jog}]
    drop $track($cross4) $cell4 B

    hwire metal1 $track($report1) [px $gate B] [expr {$axis - $jog}]
    drop $track($report1) $gate B
    uplevel 1 $join1
    hwire metal1 $track($cross1) [px $cell1 B] [expr {$axis - $jog}]
    drop $track($cross1) $cell1 B
}

# Route the NOR3 stage in the lower channel, left half and its mirror
# The x1 output leaves its cell beside its own inputs, because its input C lies above it.
twice {
    contact xlow_n1 Y
    set xjog [expr {[px xlow_n1 Y] + 0.935}]
    hwire metal1 [py xlow_n1 Y] [px xlow_n1 Y] $xjog
    via1 $xjog [py xlow_n1 Y]
    vwire metal2 $xjog [py xlow_n1 Y] $track(LOW_N1)

    route_stage EVAL4_N EVAL1_N C xlow_n4 xlow_n1 xlow_set_n LOW_N4 LOW_P4 LOW_N1 LOW_P1 \
        {via1 $xjog $track(LOW_N1) 0.26}
}
crossover $track(LOW_N4) $track(LOW_P4) -5.0 0.565
crossover $track(LOW_N1) $track(LOW_P1) -5.0 0.9

# Route the NAND3 stage in the upper channel, left half and its mirror
twice {
    route_stage EVAL4 EVAL1 A xhigh_p4 xhigh_p1 xset HIGH_P4 HIGH_N4 HIGH_P1 HIGH_N1 \
        {drop $track(HIGH_P1) xhigh_p1 Y}
}
crossover $track(HIGH_P4) $track(HIGH_N4) -5.0 0.56
crossover $track(HIGH_P1) $track(HIGH_N1) -5.0 0.87

# Route the NAND3 inputs above their row
array set inputtrack [list INP_H $yinput INN_H $yinput]
set inputs {
    INP_H {xhigh_p1 C} {xhigh_p4 C}
    INN_H {xhigh_n4 C} {xhigh_n1 C}
}
foreach {net a b} $inputs {
    set xs {}
    foreach end [list $a $b] {
        drop $inputtrack($net) {*}$end
        lappend xs [px {*}$end]
    }
    hwire metal1 $inputtrack($net) {*}$xs
}

# Route the clock and the latch's side nets in the lower channel
# The WON nets swap tracks at the axis like the stage pairs, so each sees the same neighbours.
set channel {
    CLKC        {xwon_set_n B1} {xeval1_n A} {xeval4_n A} {xwon_reset_n B1}
    WON_SET_N   {xwon_set A} {xwon_set_n Y} {xeval1_n C} {xeval4_n C} {xlatch_q A} {xvalid A} {xwon_reset_n C1}
    WON_RESET_N {xwon_reset A} {xwon_reset_n Y} {xeval1_n D} {xeval4_n D} {xlatch_qb A} {xvalid B} {xwon_set_n C1}
}
array set halves [list CLKC [list $track(CLKC) $track(CLKC)] \
    WON_SET_N [list $track(WON_SET_N) $track(WON_RESET_N)] \
    WON_RESET_N [list $track(WON_RESET_N) $track(WON_SET_N)]]
array set outside {xwon_set_n 2.58 xwon_reset_n 0.18}
foreach line [split [string trim $channel] \n] {
    set net [lindex $line 0]
    lassign $halves($net) yleft yright
    set left {}
    set right {}
    foreach end [lrange $line 1 end] {
        lassign $end name p
        lassign [pin $name $p] x from
        set y [expr {$x < $axis ? $yleft : $yright}]
        if {$p eq "Y"} {
            # Leave the gate's output beside its cell, clear of its own inputs
            set xpin $x
            set x [expr {[lindex $placed($name) 1] + $outside($name)}]
            contact $name Y
            hwire metal1 $from $xpin $x
            via1 $x $from
            vwire metal2 $x $from $y
            via1 $x $y 0.26
        } else {
            drop $y $name $p
        }
        lappend [expr {$x < $axis ? "left" : "right"}] $x
    }
    if {$yleft == $yright} {
        hwire metal1 $yleft [tcl::mathfunc::min {*}$left] [tcl::mathfunc::max {*}$right]
    } else {
        hwire metal1 $yleft [tcl::mathfunc::min {*}$left] [expr {$axis - $jog}]
        hwire metal1 $yright [expr {$axis + $jog}] [tcl::mathfunc::max {*}$right]
    }
}
crossover $track(WON_SET_N) $track(WON_RESET_N) -2.8 0.65

# Route the set and reset sides of the latch alike
twice {
    contact xwon_set Y 1
    contact xwon_set_n A2 1
    path metal2 [list [px xwon_set Y] [py xwon_set Y] [px xwon_set_n A2] [py xwon_set Y] [px xwon_set_n A2] [py xwon_set_n A2]]
    contact xset Y
    contact xwon_set_n A1
    rect metal1 [expr {[px xset Y] - 0.16}] [py xset Y] [expr {[px xset Y] + 0.16}] [expr {$yG + 2.34}]
    path metal1 [list [px xset Y] [expr {$yG + 2.27}] [px xwon_set_n A1] [expr {$yG + 2.27}] [px xwon_set_n A1] [py xwon_set_n A1]]
    contact xlow_set_n Y
    contact xset C
    path metal1 [list [px xlow_set_n Y] [py xlow_set_n Y] [px xlow_set_n Y] [expr {$yG + 1.59}] [px xset C] [expr {$yG + 1.59}] [px xset C] [py xset C]]
}

# Route the evaluation gates to their inverters
contact xeval1_n Y
contact xeval4_n Y
contact xeval1 A 1
contact xeval4 A 1
path metal1 [list [px xeval1_n Y] [py xeval1_n Y] [px xeval1 A] [py xeval1_n Y] [px xeval1 A] [py xeval1 A]]
path metal1 [list [px xeval4_n Y] [py xeval4_n Y] [px xeval4 A] [py xeval4_n Y] [px xeval4 A] [py xeval4 A]]

# Feed the evaluation nets to their tracks from the inverters' pins
vwire metal2 [px xeval1 A] [py xeval1 A] $track(EVAL1_N)
via1 [px xeval1 A] $track(EVAL1_N) 0.26
vwire metal2 [px xeval4 A] [py xeval4 A] $track(EVAL4_N)
via1 [px xeval4 A] $track(EVAL4_N) 0.26
lassign [pin xeval1 YH] x y
mcon $x $y 0.26
via1 $x $y 0.26
vwire metal2 $x $y $track(EVAL1)
via1 $x $track(EVAL1) 0.26
contact xeval4 Y 1
vwire metal2 [px xeval4 Y] [py xeval4 Y] $track(EVAL4)
via1 [px xeval4 Y] $track(EVAL4) 0.26

# Route FAST on metal3 and FAST_N on metal2
contact xfast_n A 1
contact xeval4_n B 1
foreach name {xfast_n xeval4_n} p {A B} {
    vwire metal2 [px $name $p] [py $name $p] [expr {$yG + 0.71}] 0.32
    via2 [px $name $p] [expr {$yG + 0.71}]
}
hwire metal3 [expr {$yG + 0.71}] [px xfast_n A] [px xeval4_n B] 0.3
contact xfast_n Y 1
contact xeval1_n B 1
path metal2 [list [px xfast_n Y] [py xfast_n Y] [px xfast_n Y] [expr {$yG + 1.81}] [px xeval1_n B] [expr {$yG + 1.81}] [px xeval1_n B] [py xeval1_n B]]

# Cross-couple the SR latch and contact the outputs
contact xlatch_q Y
contact xlatch_qb B
path metal1 [list [px xlatch_q Y] [py xlatch_q Y] [px xlatch_qb B] [py xlatch_q Y] [px xlatch_qb B] [py xlatch_qb B]]
contact xlatch_qb Y 1
contact xlatch_q B 1
contact xq A 1
rect metal2 [expr {[px xlatch_qb Y] - 0.16}] [expr {$yG + 1.54}] [expr {[px xlatch_qb Y] + 0.16}] [py xlatch_qb Y]
hwire metal2 [expr {$yG + 1.61}] [px xlatch_q B] [px xq A]
vwire metal2 [px xlatch_q B] [py xlatch_q B] [expr {$yG + 1.61}]
vwire metal2 [px xq A] [py xq A] [expr {$yG + 1.61}]
contact xq Y
contact xvalid Y

# Label the ports in the netlist's order
set ports [list \
    INP_H metal1 [list [expr {[px xhigh_p1 C] + 0.6}] $inputtrack(INP_H)] \
    INN_H metal1 [list [expr {[px xhigh_n1 C] - 0.6}] $inputtrack(INN_H)] \
    INP_L metal1 [pin xlow_p1 A] \
    INN_L metal1 [pin xlow_n1 A] \
    CLKC metal1 [list [expr {[px xeval1_n A] - 0.6}] $track(CLKC)] \
    FAST metal3 [list [expr {[px xfast_n A] + 0.6}] [expr {$yG + 0.71}]] \
    Q metal1 [pin xq Y] \
    VALID metal1 [pin xvalid Y] \
    VDD metal1 [list [expr {$gx1 + 1.5}] $yL] \
    VSS metal1 [list [expr {$gx1 + 1.5}] [expr {$yH + 2.72}]] \
    PWELL_BIAS metal1 [list $axis $ybias] \
    NWELL_BIAS metal3 [list $axis [py tap_l0 VPB]] \
]
set index 0
foreach {name layer at} $ports {
    lassign $at x y
    pad $layer $x $y 0.14 0.14
    label $name c $layer
    port make [incr index]
}

# Write the views
gds write build/layout/sar_comparator.gds
save build/layout/sar_comparator.mag
puts "wrote build/layout/sar_comparator.gds"
quit -noprompt
