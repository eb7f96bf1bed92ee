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

proc stage::via3 {x y} {
    stage::rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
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
    stage::rect metal3 $x1 [expr {$y - 0.17}] $x2 [expr {$y + 0.17}]
    return [list $x1 $x2]
}

# met3 to met4 at x y
proc stage::up {x y} {
    stage::rect metal3 [expr {$x - 0.20}] [expr {$y - 0.17}] [expr {$x + 0.20}] [expr {$y + 0.17}]
    stage::via3 $x $y
    stage::rect metal4 [expr {$x - 0.17}] [expr {$y - 0.17}] [expr {$x + 0.17}] [expr {$y + 0.17}]
}

# leaves
foreach cell {inv nor2 selector4 output_flop flop inverting_flop dff} {
    $cell
    stage::learn $cell
}

cellname create fullrate_stage
load fullrate_stage
box values 0 0 0 0

# rows of leaves between the supply straps
set left 2.30
set upper 7.68

set right0 [stage::row $left 0 {
    xfirst_1a flop  xfirst_1b inverting_flop  xnor_1 nor2  xsecond_1 flop
    xfirst_2a flop  xfirst_2b flop  xnor_2 nor2  xsecond_2 flop
    xsecond_3 flop  xnor_3 nor2  xfirst_3a inverting_flop  xfirst_3b flop
    xsecond_4 flop  xnor_4 nor2  xfirst_4a inverting_flop  xfirst_4b inverting_flop
}]
set right1 [stage::row $left $upper {
    xcount_a flop  xcount_b dff
    xck4_first inv  xck4_out1 inv  xck4_out2 inv  xck4_out3 inv
    xck4b_lead inv  xck4b_first inv  xck4b_out1 inv  xck4b_out2 inv  xck4b_out3 inv
    xdata_1 flop  xdata_2 flop  xdata_3 flop  xdata_4 flop
    xselect selector4  xretime_main output_flop  xretime_post output_flop
}]
set right [expr {max($right0, $right1) + 0.40}]
set width [expr {$right + 1.90}]
set height [expr {$upper + 7.40}]

# met3 tracks on a 0.64 pitch, the same in both rows
proc track {k} {
    return [expr {0.32 + 0.64 * $k}]
}

# first rank into the nors and on to the second rank, under the first row
foreach group {1 2 3 4} {
    set a [expr {$stage::leaf(xfirst_${group}a) eq "inverting_flop" ? "qb" : "q"}]
    set b [expr {$stage::leaf(xfirst_${group}b) eq "inverting_flop" ? "qb" : "q"}]
    stage::net [track 1] [list xfirst_${group}a $a xnor_$group a]
    stage::net [track 2] [list xfirst_${group}b $b xnor_$group b]
    stage::net [track 3] [list xnor_$group y xsecond_$group d]
}

# counter and selects, in the channel between the rows
set counted {xcount_a q xcount_b d xck4_first a xck4b_lead a}
foreach group {1 2 3 4} {
    lappend counted xfirst_${group}a d
}
stage::net [track 11] $counted
stage::net [track 8] {xcount_b q xfirst_1b d xfirst_2b d xfirst_3b d xfirst_4b d}
stage::net [track 12] {xsecond_1 q xselect s1}
stage::net [track 13] {xsecond_2 q xselect s2}
stage::net [track 7] {xsecond_3 q xselect s3}
stage::net [track 7] {xsecond_4 q xselect s4}

# ck4 and ck4b to the data flops, d3 and d2 taken on the falling edge
stage::net [track 14] {xck4_out1 y xck4_out2 y xck4_out3 y xdata_1 ckb xdata_2 ckb xdata_3 ck xdata_4 ck}
stage::net [track 15] {xck4b_out1 y xck4b_out2 y xck4b_out3 y xdata_1 ck xdata_2 ck xdata_3 ckb xdata_4 ckb}

# counter feedback, ck4 buffers, data into the selector and the retime pair, above the second row
stage::net [track 19] {xcount_b qb xcount_a d}
stage::net [track 19] {xck4_first y xck4_out1 a xck4_out2 a xck4_out3 a}
stage::net [track 20] {xck4b_lead y xck4b_first a}
stage::net [track 19] {xck4b_first y xck4b_out1 a xck4b_out2 a xck4b_out3 a}
stage::net [track 19] {xdata_1 q xselect d1}
stage::net [track 20] {xdata_2 q xselect d2}
stage::net [track 21] {xdata_3 q xselect d3}
stage::net [track 22] {xdata_4 q xselect d4}
stage::net [track 18] {xselect y xretime_main d}
stage::net [track 20] {xretime_main q xretime_post d} [expr {$width - 0.17}]
stage::net [track 21] {xretime_main qb} [expr {$width - 0.17}]
stage::net [track 22] {xretime_post q} [expr {$width - 0.17}]
stage::net [track 19] {xretime_post qb} [expr {$width - 0.17}]

# clock pair, fed at the middle of its span so both branches are equal
set clocked {xcount_a xcount_b xretime_main xretime_post}
foreach group {1 2 3 4} {
    lappend clocked xfirst_${group}a xfirst_${group}b xsecond_$group
}
foreach {name k} {ck 9 ckb 10} {
    set pins {}
    foreach instance $clocked {
        lappend pins $instance $name
    }
    lassign [stage::net [track $k] $pins] x1 x2
    set middle [expr {round(($x1 + $x2) / 0.92) * 0.46}]
    stage::up $middle [track $k]
    stage::terminal $name metal4 0 [expr {[track $k] - 0.17}] [expr {$middle + 0.17}] [expr {[track $k] + 0.17}]
}

# ports facing mux16to4 leave through the top edge
foreach {instance name} {xdata_1 d3 xdata_2 d2 xdata_3 d1 xdata_4 d0} {
    lassign [stage::pin $instance d] x y
    stage::drop $instance d $height
    stage::terminal $name metal2 [expr {$x - 0.14}] [expr {$height - 0.50}] [expr {$x + 0.14}] $height
}
foreach {instance name k} {xck4_out2 ck4 14 xck4b_out2 ck4b 15} {
    set x [expr {[lindex $stage::origin($instance) 0] + 0.69}]
    stage::via2 $x [track $k]
    stage::rect metal2 [expr {$x - 0.14}] [expr {[track $k] - 0.20}] [expr {$x + 0.14}] $height
    stage::terminal $name metal2 [expr {$x - 0.14}] [expr {$height - 0.50}] [expr {$x + 0.14}] $height
}

# ports facing the driver
foreach {name k} {main 20 mainb 21 post 22 postb 19} {
    stage::terminal $name metal3 [expr {$width - 0.50}] [expr {[track $k] - 0.17}] $width [expr {[track $k] + 0.17}]
}

# supply straps at both ends, tied to every rail
foreach {net x1 x2} [list vss 0 0.80 vdd 1.10 1.90 vdd [expr {$right}] [expr {$right + 0.80}] vss [expr {$right + 1.10}] $width] {
    stage::rect metal2 $x1 0 $x2 $height
    foreach base [list 0 $upper] {
        set y [expr {$net eq "vss" ? $base : $base + 6.92}]
        stage::rect via1 [expr {$x1 + 0.06}] [expr {$y + 0.06}] [expr {$x2 - 0.06}] [expr {$y + 0.42}]
    }
}
foreach base [list 0 $upper] end [list $right0 $right1] {
    foreach y [list $base [expr {$base + 6.92}]] {
        stage::rect metal1 0 $y $left [expr {$y + 0.48}]
        stage::rect metal1 $end $y $width [expr {$y + 0.48}]
    }
}
stage::terminal vss metal2 0 0 0.80 $height
stage::terminal vdd metal2 1.10 0 1.90 $height

gds write fullrate_stage.gds
quit -noprompt
