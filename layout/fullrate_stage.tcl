set here [file dirname [file normalize [info script]]]
source [file join $here gates.tcl]
source [file join $here flops.tcl]

namespace eval stage {
    variable width
    variable pins
    variable origin
    variable leaf
}

proc stage::rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc stage::terminal {name layer x1 y1 x2 y2} {
    stage::rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# width and pin centres of a drawn leaf, read back from its labels
proc stage::learn {cell} {
    variable width
    variable pins
    load $cell -silent
    select top cell
    set bounds [box values]
    set width($cell) [expr {([lindex $bounds 2] - [lindex $bounds 0]) / 200.0}]
    for {set index [port first]} {$index >= 0} {set index [port $index next]} {
        set name [port $index name]
        findlabel $name
        lassign [box values] x1 y1 x2 y2
        set pins($cell,$name) [list [expr {($x1 + $x2) / 400.0}] [expr {($y1 + $y2) / 400.0}]]
    }
    select clear
}

# leaves abut left to right from x, returns the row's right end
proc stage::row {x y instances} {
    variable width
    variable origin
    variable leaf
    foreach {instance cell} $instances {
        box values ${x}um ${y}um ${x}um ${y}um
        getcell $cell child 0 0 parent ${x}um ${y}um
        identify $instance
        set origin($instance) [list $x $y]
        set leaf($instance) $cell
        set x [expr {$x + $width($cell)}]
    }
    return $x
}

proc stage::pin {instance name} {
    variable pins
    variable origin
    variable leaf
    lassign $origin($instance) x0 y0
    lassign $pins($leaf($instance),$name) x y
    return [list [expr {$x0 + $x}] [expr {$y0 + $y}]]
}

proc stage::via1 {x y} {
    stage::rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc stage::via2 {x y} {
    stage::rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# met2 from a pin to height y, returns the pin's x
proc stage::drop {instance name y} {
    lassign [stage::pin $instance $name] x ypin
    stage::via1 $x $ypin
    set low [expr {min($ypin, $y) - 0.20}]
    set high [expr {max($ypin, $y) + 0.20}]
    stage::rect metal2 [expr {$x - 0.14}] $low [expr {$x + 0.14}] $high
    return $x
}

# one net on a met3 track at height y, every pin dropping to it
proc stage::net {y pins {extend {}}} {
    set xs $extend
    foreach {instance name} $pins {
        set x [stage::drop $instance $name $y]
        stage::via2 $x $y
        lappend xs $x
    }
    set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.17}]
    set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.17}]
    if {$x2 - $x1 < 0.74} {
        set x1 [expr {($x1 + $x2) / 2 - 0.37}]
        set x2 [expr {$x1 + 0.74}]
    }
    stage::rect metal3 $x1 [expr {$y - 0.17}] $x2 [expr {$y + 0.17}]
    return [list $x1 $x2]
}

# two pins in one column joined on met2
proc stage::link {first firstpin second secondpin} {
    lassign [stage::pin $second $secondpin] x y
    stage::drop $first $firstpin $y
    stage::via1 $x $y
}

# leaves
foreach cell {inv nor2 selector4 output_flop flop dff} {
    $cell
    stage::learn $cell
}

cellname create fullrate_stage
load fullrate_stage
box values 0 0 0 0

# four rows between the supply straps, 0.28 apart
set left 2.30
foreach row {0 1 2 3} {
    set base($row) [expr {7.68 * $row}]
}

# counter and first rank
set end(0) [stage::row $left $base(0) {
    xcount_a dff  xcount_b dff
    xfirst_1a flop  xfirst_1b flop  xfirst_2a flop  xfirst_2b flop
    xfirst_3a flop  xfirst_3b flop  xfirst_4a flop  xfirst_4b flop
}]

# shadow counter, nors each above its first-rank pair, second rank
set end(1) [stage::row $left $base(1) {
    xshadow_bn flop  xshadow_b flop  xshadow_a flop  xshadow_an flop
    xnor_1 nor2  xsecond_1 flop  xnor_2 nor2  xsecond_2 flop
    xnor_3 nor2  xsecond_3 flop  xnor_4 nor2  xsecond_4 flop
}]

# ck4 buffers under the data flops, selector centred over the second rank
stage::row 14.72 $base(2) {
    xck4_first inv  xck4_out1 inv  xck4_out2 inv  xck4_out3 inv
    xck4b_first inv  xck4b_out1 inv  xck4b_out2 inv  xck4b_out3 inv
}
set end(2) [stage::row 32.66 $base(2) {
    xretime_ck inv  xretime_ckb inv  xselect selector4  xretime_main output_flop
}]

# data flops facing mux16to4, second retime flop above the first
set end(3) [stage::row 5.98 $base(3) {
    xdata_1 output_flop  xdata_2 output_flop  xdata_3 output_flop  xdata_4 output_flop
    xretime_post output_flop
}]

set right [expr {max($end(0), $end(1), $end(2), $end(3)) + 0.40}]
set width [expr {$right + 1.90}]
set height [expr {$base(3) + 7.40}]

# met3 tracks on a 0.64 pitch in every row
proc track {row k} {
    return [expr {7.68 * $row + 0.32 + 0.64 * $k}]
}

# ckb runs at its pins' height and ck on a track of its own about 2 um below, so the pair does not couple at minimum spacing
set clocked(0) {xcount_a xcount_b xfirst_1a xfirst_1b xfirst_2a xfirst_2b xfirst_3a xfirst_3b xfirst_4a xfirst_4b}
set clocked(1) {xshadow_bn xshadow_b xshadow_a xshadow_an xsecond_1 xsecond_2 xsecond_3 xsecond_4}
foreach row {0 1} {
    set ckpins {}
    set ckbpins {}
    foreach instance $clocked($row) {
        lappend ckpins $instance ck
        lappend ckbpins $instance ckb
    }
    if {$row == 1} {
        lappend ckpins xretime_ckb a
        lappend ckbpins xretime_ck a
    }
    stage::net [track $row 1] $ckpins
    stage::net [expr {$base($row) + 3.37}] $ckbpins
}

# rows joined at the middle of the clock span, where the pair enters from the clock side below
foreach {name low high x} [list ck [track 0 1] [track 1 1] 25.53 ckb 3.37 [expr {$base(1) + 3.37}] 26.45] {
    stage::rect metal2 [expr {$x - 0.14}] 0 [expr {$x + 0.14}] [expr {$high + 0.20}]
    stage::via2 $x $low
    stage::via2 $x $high
    stage::terminal $name metal2 [expr {$x - 0.14}] 0 [expr {$x + 0.14}] 0.50
}

# counter into the shadow flops, shadow flops into the first rank
stage::net [track 0 6] {xcount_a q xcount_b d xshadow_b d}
stage::net [track 0 6] {xshadow_b q xfirst_2b d xfirst_3b d}
stage::net [track 0 7] {xcount_b qb xcount_a d xshadow_a d}
stage::net [track 0 8] {xcount_a qb xshadow_bn d}
stage::net [track 0 8] {xcount_b q xshadow_an d}
stage::net [track 0 9] {xshadow_a q xfirst_1a d xfirst_2a d}
stage::net [track 0 10] {xshadow_an q xfirst_3a d xfirst_4a d}
stage::net [track 0 11] {xshadow_bn q xfirst_1b d xfirst_4b d}

# first rank into the nors, nors into the second rank
foreach group {1 2 3 4} a {7 7 8 8} b {8 8 7 7} {
    stage::net [track 0 $a] [list xfirst_${group}a q xnor_$group a]
    stage::net [track 0 $b] [list xfirst_${group}b q xnor_$group b]
    stage::net [track 1 6] [list xnor_$group y xsecond_$group d]
}

# shadow flops into the ck4 buffers, second rank into the selector
stage::net [track 1 8] {xshadow_a q xck4_first a}
stage::link xshadow_an q xck4b_first a
stage::net [track 1 8] {xsecond_1 q xselect s1}
stage::net [track 1 8] {xsecond_4 q xselect s4}
stage::net [track 1 9] {xsecond_2 q xselect s2}
stage::net [track 1 9] {xsecond_3 q xselect s3}

# ck4 buffers, retime clocks and the selector's shared node, each clock a track away from serial
stage::net [track 2 2] {xretime_ckb y xretime_main ckb xretime_post ckb}
stage::net [track 2 5] {xck4_first y xck4_out1 a xck4_out2 a xck4_out3 a}
stage::net [track 2 5] {xck4b_first y xck4b_out1 a xck4b_out2 a xck4b_out3 a}
stage::net [track 2 5] {xselect y xretime_main d}
stage::net [track 2 7] {xretime_ck y xretime_main ck xretime_post ck}

# ck4 and ck4b to the data flops and out through the top over xdata_2, d3 and d2 taken on the falling edge
set ck4 {xck4_out1 y xck4_out2 y xck4_out3 y xdata_1 ckb xdata_2 ckb xdata_3 ck xdata_4 ck}
set ck4b {xck4b_out1 y xck4b_out2 y xck4b_out3 y xdata_1 ck xdata_2 ck xdata_3 ckb xdata_4 ckb}
foreach name {ck4 ck4b} k {8 10} x {18.17 19.09} {
    stage::net [track 2 $k] [set $name] $x
    stage::via2 $x [track 2 $k]
    stage::rect metal2 [expr {$x - 0.14}] [expr {[track 2 $k] - 0.20}] [expr {$x + 0.14}] $height
    stage::terminal $name metal2 [expr {$x - 0.14}] [expr {$height - 0.50}] [expr {$x + 0.14}] $height
}

# data into the selector
stage::net [track 2 9] {xdata_1 q xselect d1}
stage::net [track 2 11] {xdata_2 q xselect d2}
stage::net [track 3 0] {xdata_3 q xselect d3}
stage::link xdata_4 q xselect d4

# data inputs facing mux16to4
foreach {instance name} {xdata_1 d3 xdata_2 d2 xdata_3 d1 xdata_4 d0} {
    lassign [stage::pin $instance d] x y
    stage::via1 $x $y
    stage::rect metal2 [expr {$x - 0.14}] [expr {$y - 0.20}] [expr {$x + 0.14}] $height
    stage::terminal $name metal2 [expr {$x - 0.14}] [expr {$height - 0.50}] [expr {$x + 0.14}] $height
}

# retime pair to the driver side
foreach {pins name row k} {{xretime_main q xretime_post d} main 3 1 {xretime_main qb} mainb 2 9
        {xretime_post q} post 3 8 {xretime_post qb} postb 3 9} {
    set y [track $row $k]
    stage::net $y $pins [expr {$width - 0.17}]
    stage::terminal $name metal3 [expr {$width - 0.50}] [expr {$y - 0.17}] $width [expr {$y + 0.17}]
}

# rails and wells across each row, supply straps at both ends
foreach row {0 1 2 3} {
    stage::rect nwell $left [expr {$base($row) + 3.70}] [expr {$right - 0.40}] [expr {$base($row) + 7.40}]
    foreach y [list $base($row) [expr {$base($row) + 6.92}]] {
        stage::rect metal1 0 $y $width [expr {$y + 0.48}]
    }
}
foreach {net x1 x2} [list vss 0 0.80 vdd 1.10 1.90 vdd $right [expr {$right + 0.80}] vss [expr {$right + 1.10}] $width] {
    stage::rect metal2 $x1 0 $x2 $height
    foreach row {0 1 2 3} {
        set y [expr {$net eq "vss" ? $base($row) : $base($row) + 6.92}]
        stage::rect via1 [expr {$x1 + 0.06}] [expr {$y + 0.06}] [expr {$x2 - 0.06}] [expr {$y + 0.42}]
    }
}
stage::terminal vss metal2 0 0 0.80 $height
stage::terminal vdd metal2 1.10 0 1.90 $height

gds write fullrate_stage.gds

# each leaf alone, for the benches that place leaves beside the stage
foreach cell {inv nor2 selector4 output_flop flop dff} {
    load $cell
    gds write $cell.gds
}
quit -noprompt
