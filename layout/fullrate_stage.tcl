set here [file dirname [file normalize [info script]]]
source [file join $here gates.tcl]
source [file join $here flops.tcl]

namespace eval stage {
    variable width
    variable pins
    variable origin
    variable leaf
    variable wires {}
    variable current {}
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

# leaves sit on a 0.46 column grid, rows 7.68 apart
proc stage::column {k} {
    return [expr {2.30 + 0.46 * $k}]
}

proc stage::track {row y} {
    return [expr {7.68 * $row + $y}]
}

proc stage::place {row k instances} {
    variable width
    variable origin
    variable leaf
    set x [stage::column $k]
    set y [expr {7.68 * $row}]
    foreach {instance cell} $instances {
        box values ${x}um ${y}um ${x}um ${y}um
        getcell $cell child 0 0 parent ${x}um ${y}um
        identify $instance
        set origin($instance) [list $x $y]
        set leaf($instance) $cell
        set x [expr {$x + $width($cell)}]
    }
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

# met2 column, kept for the overlap check
proc stage::vertical {x low high} {
    variable wires
    variable current
    stage::rect metal2 [expr {$x - 0.14}] $low [expr {$x + 0.14}] $high
    lappend wires [list metal2 $current $x $low $high]
}

# met2 from a pin to height y, returns the pin's x
proc stage::drop {instance name y} {
    lassign [stage::pin $instance $name] x ypin
    stage::via1 $x $ypin
    stage::vertical $x [expr {min($ypin, $y) - 0.20}] [expr {max($ypin, $y) + 0.20}]
    return $x
}

# one net on a met3 track at height y, every pin dropping to it
proc stage::net {name y pins {extend {}}} {
    variable wires
    variable current
    set current $name
    set xs $extend
    foreach {instance pin} $pins {
        set x [stage::drop $instance $pin $y]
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
    lappend wires [list metal3 $name $y $x1 $x2]
    return [list $x1 $x2]
}

# two pins in one column joined on met2
proc stage::link {name first firstpin second secondpin} {
    variable current
    set current $name
    lassign [stage::pin $second $secondpin] x y
    stage::drop $first $firstpin $y
    stage::via1 $x $y
}

# wires of different nets that would touch, written to the log
proc stage::check {} {
    variable wires
    set count [llength $wires]
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $wires $i] layer name position low high
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            lassign [lindex $wires $j] other othername otherposition otherlow otherhigh
            if {$other ne $layer || $othername eq $name} continue
            set pitch [expr {$layer eq "metal2" ? 0.42 : 0.63}]
            set near [expr {abs($position - $otherposition) < $pitch}]
            if {$near && $low < $otherhigh + 0.30 && $otherlow < $high + 0.30} {
                puts "overlap $layer $name $othername at $position $otherposition ([format %.2f $low]..[format %.2f $high] / [format %.2f $otherlow]..[format %.2f $otherhigh])"
            }
        }
    }
}

# leaves
foreach cell {inv nor2 selector4 output_flop flop} {
    $cell
    stage::learn $cell
}

cellname create fullrate_stage
load fullrate_stage
box values 0 0 0 0

# five rows, the counter in the middle with each shadow right above or below the counter pin it copies
stage::place 0 20 {xfirst_2b flop  xfirst_3b flop  xnor_3 nor2}
stage::place 0 46 {xsecond_3 flop}
stage::place 0 119 {xretime_post output_flop}
stage::place 1 11 {xshadow_b flop  xck4b_first inv  xshadow_an flop  xfirst_3a flop  xfirst_4a flop}
stage::place 1 84 {
    xdata_3 output_flop  xck4b_out1 inv  xck4b_out2 inv  xck4b_out3 inv  xdata_4 output_flop
}
stage::place 2 1 {
    xcount_a flop  xcount_complement inv  xcount_b flop  xcount_invert1 inv  xcount_invert2 inv
}
stage::place 2 31 {xnor_2 nor2  xsecond_2 flop}
stage::place 2 47 {xnor_4 nor2}
stage::place 2 54 {xsecond_4 flop}
stage::place 2 64 {
    xretime_ckb1 inv  xretime_ckb2 inv  xretime_ckb3 inv  xretime_ck1 inv  xretime_ck2 inv  xretime_ck3 inv
}
stage::place 2 91 {xselect selector4}
stage::place 2 107 {xretime_main output_flop}
stage::place 3 1 {xshadow_a flop}
stage::place 3 13 {xshadow_bn flop  xfirst_1b flop  xfirst_4b flop}
stage::place 3 82 {
    xdata_1 output_flop  xck4_out1 inv  xck4_out2 inv  xck4_out3 inv  xdata_2 output_flop
}
stage::place 4 7 {xck4_first inv  xfirst_2a flop  xfirst_1a flop  xnor_1 nor2  xsecond_1 flop}

set right [expr {[stage::column 139] + 0.40}]
set width [expr {$right + 1.90}]
set height [expr {7.68 * 4 + 7.40}]

# clock pair, ck on a track 2.4 um below ckb in every row, spines nine columns apart
set spine(ck) [expr {[stage::column 38] + 0.23}]
set spine(ckb) [expr {[stage::column 47] + 0.23}]
set clocked {
    0 {xfirst_2b xfirst_3b xsecond_3}
    1 {xshadow_b xshadow_an xfirst_3a xfirst_4a}
    2 {xcount_a xcount_b xsecond_2 xsecond_4}
    3 {xshadow_a xshadow_bn xfirst_1b xfirst_4b}
    4 {xfirst_2a xfirst_1a xsecond_1}
}
foreach {row instances} $clocked {
    set ckpins {}
    set ckbpins {}
    foreach instance $instances {
        lappend ckpins $instance ck
        lappend ckbpins $instance ckb
    }
    if {$row == 2} {
        lappend ckpins xretime_ckb1 a xretime_ckb2 a xretime_ckb3 a
        lappend ckbpins xretime_ck1 a xretime_ck2 a xretime_ck3 a
    }
    stage::net ck [stage::track $row 0.96] $ckpins $spine(ck)
    stage::via2 $spine(ck) [stage::track $row 0.96]
    stage::net ckb [stage::track $row 3.37] $ckbpins $spine(ckb)
    stage::via2 $spine(ckb) [stage::track $row 3.37]
}
foreach name {ck ckb} y [list [stage::track 4 0.96] [stage::track 4 3.37]] {
    set stage::current $name
    stage::vertical $spine($name) 0 [expr {$y + 0.20}]
    set x $spine($name)
    stage::terminal $name metal2 [expr {$x - 0.14}] 0 [expr {$x + 0.14}] 0.50
}

# counter loop, each shadow on a straight drop from the counter
stage::net count_a [stage::track 2 2.24] {xcount_a q xcount_complement a xcount_b d xshadow_b d}
stage::net count_b [stage::track 2 2.24] {xcount_b q xcount_invert1 a xcount_invert2 a xshadow_an d}
stage::net count_bb [stage::track 2 4.80] {xcount_invert1 y xcount_invert2 y xcount_a d xshadow_a d}
stage::link count_ab xcount_complement y xshadow_bn d

# shadows into the first rank beside or above them
stage::net shadow_a [stage::track 4 2.24] {xshadow_a q xfirst_2a d xfirst_1a d xck4_first a}
stage::net shadow_bn [stage::track 3 4.80] {xshadow_bn q xfirst_1b d xfirst_4b d}
stage::net shadow_b [stage::track 0 4.80] {xshadow_b q xfirst_2b d xfirst_3b d}
stage::net shadow_an [stage::track 1 4.80] {xshadow_an q xfirst_3a d xfirst_4a d xck4b_first a}

# first rank into the nors, nors into the second rank
stage::net timing_1a [stage::track 4 4.80] {xfirst_1a q xnor_1 a}
stage::net timing_1b [stage::track 3 6.08] {xfirst_1b q xnor_1 b}
stage::net timing_2a [stage::track 2 6.08] {xfirst_2a q xnor_2 a}
stage::net timing_2b [stage::track 1 2.24] {xfirst_2b q xnor_2 b}
stage::net timing_3a [stage::track 0 5.44] {xfirst_3a q xnor_3 a}
stage::net timing_3b [stage::track 0 2.24] {xfirst_3b q xnor_3 b}
stage::net timing_4a [stage::track 2 2.24] {xfirst_4a q xnor_4 a}
stage::net timing_4b [stage::track 2 6.08] {xfirst_4b q xnor_4 b}
stage::net decode_1 [stage::track 4 4.16] {xnor_1 y xsecond_1 d}
stage::net decode_2 [stage::track 2 4.16] {xnor_2 y xsecond_2 d}
stage::net decode_3 [stage::track 0 4.16] {xnor_3 y xsecond_3 d}
stage::net decode_4 [stage::track 2 4.16] {xnor_4 y xsecond_4 d}

# second rank into the selector
stage::net select_1 [stage::track 4 4.80] {xsecond_1 q xselect s1}
stage::net select_2 [stage::track 2 6.72] {xsecond_2 q xselect s2}
stage::net select_3 [stage::track 0 6.08] {xsecond_3 q xselect s3}
stage::net select_4 [stage::track 2 7.36] {xsecond_4 q xselect s4}

# ck4 buffers between their data flops, d3 and d2 taken on the falling edge
stage::net ck4_inverted [stage::track 4 6.08] {xck4_first y xck4_out1 a xck4_out2 a xck4_out3 a}
stage::net ck4b_inverted [stage::track 1 5.44] {xck4b_first y xck4b_out1 a xck4b_out2 a xck4b_out3 a}
set ports(ck4) [list 3 6.08 103 {xck4_out1 y xck4_out2 y xck4_out3 y xdata_1 ckb xdata_2 ckb xdata_3 ck xdata_4 ck}]
set ports(ck4b) [list 1 6.08 88 {xck4b_out1 y xck4b_out2 y xck4b_out3 y xdata_1 ck xdata_2 ck xdata_3 ckb xdata_4 ckb}]
foreach name {ck4 ck4b} {
    lassign $ports($name) row y k pins
    set x [expr {[stage::column $k] + 0.23}]
    stage::net $name [stage::track $row $y] $pins $x
    stage::via2 $x [stage::track $row $y]
    stage::vertical $x [expr {[stage::track $row $y] - 0.20}] $height
    stage::terminal $name metal2 [expr {$x - 0.14}] [expr {$height - 0.50}] [expr {$x + 0.14}] $height
}

# data flops into the selector
stage::link data_1 xdata_1 q xselect d1
stage::net data_2 [stage::track 2 5.44] {xdata_2 q xselect d2}
stage::net data_3 [stage::track 2 2.24] {xdata_3 q xselect d3}
stage::net data_4 [stage::track 2 2.24] {xdata_4 q xselect d4}

# data inputs facing mux16to4
foreach {instance name} {xdata_1 d3 xdata_2 d2 xdata_3 d1 xdata_4 d0} {
    set stage::current $name
    lassign [stage::pin $instance d] x y
    stage::via1 $x $y
    stage::vertical $x [expr {$y - 0.20}] $height
    stage::terminal $name metal2 [expr {$x - 0.14}] [expr {$height - 0.50}] [expr {$x + 0.14}] $height
}

# retime clocks, serial and the retime pair
stage::net retime_ckb [stage::track 2 4.80] {xretime_ckb1 y xretime_ckb2 y xretime_ckb3 y xretime_main ckb xretime_post ckb}
stage::net retime_ck [stage::track 2 6.08] {xretime_ck1 y xretime_ck2 y xretime_ck3 y xretime_main ck xretime_post ck}
stage::net serial [stage::track 2 4.16] {xselect y xretime_main d}
stage::link main xretime_main q xretime_post d
foreach {pins name row y} {{xretime_main q} main 2 1.60 {xretime_main qb} mainb 2 7.36
        {xretime_post q} post 0 2.24 {xretime_post qb} postb 0 5.44} {
    set y [stage::track $row $y]
    stage::net $name $y $pins [expr {$width - 0.17}]
    stage::terminal $name metal3 [expr {$width - 0.50}] [expr {$y - 0.17}] $width [expr {$y + 0.17}]
}

stage::check

# rails and wells across each row, supply straps at both ends
set left 2.30
foreach row {0 1 2 3 4} {
    set base [expr {7.68 * $row}]
    stage::rect nwell $left [expr {$base + 3.70}] [expr {$right - 0.40}] [expr {$base + 7.40}]
    foreach y [list $base [expr {$base + 6.92}]] {
        stage::rect metal1 0 $y $width [expr {$y + 0.48}]
    }
}
foreach {net x1 x2} [list vss 0 0.80 vdd 1.10 1.90 vdd $right [expr {$right + 0.80}] vss [expr {$right + 1.10}] $width] {
    stage::rect metal2 $x1 0 $x2 $height
    foreach row {0 1 2 3 4} {
        set y [expr {$net eq "vss" ? 7.68 * $row : 7.68 * $row + 6.92}]
        stage::rect via1 [expr {$x1 + 0.06}] [expr {$y + 0.06}] [expr {$x2 - 0.06}] [expr {$y + 0.42}]
    }
}
stage::terminal vss metal2 0 0 0.80 $height
stage::terminal vdd metal2 1.10 0 1.90 $height

gds write fullrate_stage.gds

# each leaf alone, for the benches that place leaves beside the stage
foreach cell {inv nor2 selector4 output_flop flop} {
    load $cell
    gds write $cell.gds
}
quit -noprompt
