namespace eval flops {
    variable nfet_bottom 0.71
    variable pfet_bottom 4.17
}

proc flops::paint {layer x1 y1 x2 y2} {
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    magic::paint $layer
}

proc flops::poly_contact {x y} {
    paint poly [expr {$x - 0.135}] [expr {$y - 0.165}] [expr {$x + 0.135}] [expr {$y + 0.165}]
    paint pc [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

proc flops::via {x y} {
    paint mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

proc flops::port {name index x1 y1 x2 y2} {
    paint metal1 $x1 $y1 $x2 $y2
    label $name c metal1
    magic::port make $index
}

proc flops::pin {name index x y} {
    port $name $index [expr {$x - 0.16}] [expr {$y - 0.25}] [expr {$x + 0.16}] [expr {$y + 0.25}]
}

# one diffusion island, gates as {x nwidth pwidth} and one contact x or "" per gap.
# A contacted gap between unequal widths must be 0.34 wide, because the taller
# diffusion steps back 0.075 from the narrower gate.
proc flops::island {kind left right gates contacts} {
    variable nfet_bottom
    variable pfet_bottom
    if {$kind eq "n"} {
        set diffusion ndiff
        set channel nfetlvt
        set contact ndc
        set column 1
        set bottom $nfet_bottom
    } else {
        set diffusion pdiff
        set channel pfet
        set contact pdc
        set column 2
        set bottom $pfet_bottom
    }
    set count [llength $gates]
    for {set j 0} {$j <= $count} {incr j} {
        if {$j == 0} {
            set x1 $left
            set left_width 0
        } else {
            set gate [lindex $gates [expr {$j - 1}]]
            set x1 [expr {[lindex $gate 0] + 0.075}]
            set left_width [lindex $gate $column]
        }
        if {$j == $count} {
            set x2 $right
            set right_width 0
        } else {
            set gate [lindex $gates $j]
            set x2 [expr {[lindex $gate 0] - 0.075}]
            set right_width [lindex $gate $column]
        }
        set low [expr {min($left_width, $right_width)}]
        set high [expr {max($left_width, $right_width)}]
        if {$low == 0} {set low $high}
        set inner1 $x1
        set inner2 $x2
        if {$left_width > $right_width && $right_width > 0} {set inner2 [expr {$x2 - 0.075}]}
        if {$right_width > $left_width && $left_width > 0} {set inner1 [expr {$x1 + 0.075}]}
        paint $diffusion $x1 $bottom $x2 [expr {$bottom + $low}]
        paint $diffusion $inner1 $bottom $inner2 [expr {$bottom + $high}]
        set y1 [expr {$bottom + 0.06}]
        set y2 [expr {$bottom + $high - 0.06}]
        set x [lindex $contacts $j]
        if {$x ne ""} {
            paint $contact [expr {$x - 0.085}] $y1 [expr {$x + 0.085}] $y2
            paint locali [expr {$x - 0.085}] [expr {$y1 - 0.08}] [expr {$x + 0.085}] [expr {$y2 + 0.08}]
        }
    }
    foreach gate $gates {
        set x [lindex $gate 0]
        set width [lindex $gate $column]
        paint $channel [expr {$x - 0.075}] $bottom [expr {$x + 0.075}] [expr {$bottom + $width}]
        if {$kind eq "n"} {
            paint poly [expr {$x - 0.075}] [expr {$bottom - 0.13}] [expr {$x + 0.075}] $bottom
        } else {
            paint poly [expr {$x - 0.075}] [expr {$bottom + $width}] [expr {$x + 0.075}] [expr {$bottom + $width + 0.13}]
        }
    }
}

# poly from the top of an nfet or the bottom of a pfet to a given height
proc flops::gate_line {x width kind y} {
    variable nfet_bottom
    variable pfet_bottom
    if {$kind eq "n"} {
        paint poly [expr {$x - 0.075}] [expr {$nfet_bottom + $width}] [expr {$x + 0.075}] $y
    } else {
        paint poly [expr {$x - 0.075}] $y [expr {$x + 0.075}] $pfet_bottom
    }
}

proc flops::gate_full {gate} {
    variable nfet_bottom
    variable pfet_bottom
    lassign $gate x nwidth
    paint poly [expr {$x - 0.075}] [expr {$nfet_bottom + $nwidth}] [expr {$x + 0.075}] $pfet_bottom
}

# li1 from the diffusion contacts at x to the vss tap or the vdd tap
proc flops::to_rail {x} {
    variable nfet_bottom
    variable pfet_bottom
    paint locali [expr {$x - 0.085}] 0.225 [expr {$x + 0.085}] [expr {$nfet_bottom + 0.2}]
    paint locali [expr {$x - 0.085}] [expr {$pfet_bottom + 0.2}] [expr {$x + 0.085}] 7.175
}

# met1 joining the n and p contacts of a node at x, with extra vias where li1 lands
proc flops::strap {x args} {
    variable pfet_bottom
    set pfet_via [expr {$pfet_bottom + 0.325}]
    foreach y [concat 0.985 $pfet_via $args] {
        via $x $y
        paint metal1 [expr {$x - 0.115}] [expr {$y - 0.145}] [expr {$x + 0.115}] [expr {$y + 0.145}]
    }
    paint metal1 [expr {$x - 0.07}] 0.84 [expr {$x + 0.07}] [expr {$pfet_via + 0.145}]
}

proc flops::draw {cell} {
    set previous [cellname list window]

    # create the cell in memory and drop any GDS reference on it, so that a cell of the same
    # name on the kit's search path (the SRAM macros hold a dff) is never read in its place
    if {[cellname list exists $cell] eq "0"} {
        cellname create $cell
    }
    load $cell -silent
    foreach key {GDS_FILE GDS_START GDS_END FIXED_BBOX} {
        property $key ""
    }
    box values -10um -10um 20um 20um
    select area
    delete
    select clear
    erase *
    erase labels

    # contact (c) and gate (g) columns
    set c0 0.305
    set g0 0.525
    set c1 0.74
    set g1 1.015
    set g2 1.475
    set c3 1.75
    set g3 1.965
    set c4 2.18
    set g4 2.455
    set c5 2.67
    set g5 2.945
    set g6 3.405
    set c7 3.68
    set g7 3.895
    # the output contact sits at the minimum spacing from its gate to keep the q drains small
    set c8 4.11
    set output 4.235
    set width 4.60

    # gate columns: x, nfet width, pfet width
    set master [list [list $g0 0.84 0.84] [list $g1 0.42 0.42] [list $g2 0.42 0.42] [list $g3 0.84 1.26]]
    set slave [list [list $g4 0.84 0.84] [list $g5 0.42 0.42] [list $g6 0.42 0.42] [list $g7 1.26 2.52]]

    # taps and well
    paint nwell 0 3.70 $width 7.40
    paint psd 0.14 0.18 [expr {$width - 0.14}] 0.44
    paint psc 0.30 0.225 [expr {$width - 0.30}] 0.395
    paint nsd 0.18 6.96 [expr {$width - 0.18}] 7.22
    paint nsc 0.30 7.005 [expr {$width - 0.30}] 7.175
    paint locali 0.22 0.225 [expr {$width - 0.22}] 0.395
    paint locali 0.22 7.005 [expr {$width - 0.22}] 7.175
    paint mcon 0.30 0.225 [expr {$width - 0.30}] 0.395
    paint mcon 0.30 7.005 [expr {$width - 0.30}] 7.175

    # devices
    set right [expr {$c8 + 0.125}]
    foreach kind {n p} {
        island $kind 0.18 $right [concat $master $slave] [list $c0 $c1 "" $c3 $c4 $c5 "" $c7 $c8]
    }

    # master clocks: ck jogs from the pfet of column 0 to the nfet of column 1
    gate_line $g0 0.84 n 2.075
    poly_contact $g0 1.91
    gate_line $g0 0.84 p 2.845
    paint poly [expr {$g0 - 0.075}] 2.845 [expr {$g1 + 0.075}] 2.995
    gate_line $g1 0.42 n 2.995
    poly_contact $g1 2.47
    gate_line $g1 0.42 p 3.205
    poly_contact $g1 3.37

    # slave clocks: ck jogs from the nfet of column 4 to the pfet of column 5
    gate_line $g4 0.84 n 2.995
    poly_contact $g4 2.47
    paint poly [expr {$g4 - 0.075}] 2.845 [expr {$g5 + 0.075}] 2.995
    gate_line $g4 0.84 p 3.205
    poly_contact $g4 3.37
    gate_line $g5 0.42 n 2.075
    poly_contact $g5 1.91
    gate_line $g5 0.42 p 2.845

    # feedback and inverter gates
    foreach gate [list [lindex $master 2] [lindex $master 3] [lindex $slave 2] [lindex $slave 3]] {
        gate_full $gate
    }
    poly_contact $g2 1.91
    poly_contact $g3 3.71
    poly_contact $g6 3.00
    poly_contact $g7 3.71

    # clock wiring in li1
    paint locali [expr {$g0 - 0.085}] 1.745 [expr {$g0 + 0.085}] 3.455
    paint locali [expr {$g5 - 0.085}] 1.745 [expr {$g5 + 0.085}] 3.455
    paint locali [expr {$g0 - 0.085}] 3.285 [expr {$g5 + 0.085}] 3.455
    paint locali [expr {$g1 - 0.165}] 2.385 [expr {$g4 + 0.165}] 2.555

    # master node to its inverter, masterb to the feedback gate
    paint locali 0.65 3.625 [expr {$g3 + 0.165}] 3.795
    paint locali [expr {$g2 - 0.165}] 1.825 [expr {$c4 + 0.085}] 1.995
    paint locali [expr {$c4 - 0.085}] 1.50 [expr {$c4 + 0.085}] 1.995

    # slave node to the output stage, output to the slave feedback
    paint locali [expr {$c5 - 0.085}] 3.625 [expr {$g7 + 0.085}] 3.795
    paint locali [expr {$g7 - 0.085}] 3.545 [expr {$g7 + 0.085}] 3.875
    paint locali [expr {$g6 - 0.165}] 2.915 [expr {$output + 0.085}] 3.085

    # input and output straps in li1, inner nodes in met1
    paint locali 0.22 0.69 0.39 1.57

    # d steps left past the clock riser of column 0
    paint locali 0.09 1.40 0.27 3.80
    paint locali 0.22 3.625 0.39 4.30
    paint locali [expr {$output - 0.085}] 0.69 [expr {$output + 0.085}] 4.40
    to_rail $c3
    to_rail $c7
    strap $c1 3.71
    strap $c4
    strap $c5 3.71

    # ports in the order of the schematic
    pin d 1 0.23 3.00
    via 0.185 3.00
    pin ck 2 1.15 2.60
    via 1.15 2.47
    pin ckb 3 1.61 3.37
    via 1.61 3.37
    pin q 4 4.37 3.00
    paint locali [expr {$output - 0.085}] 2.915 4.445 3.085
    via 4.345 3.00
    port vdd 5 0 6.92 $width 7.40
    port vss 6 0 0 $width 0.48

    box values 0um 0um [format %.3fum $width] 7.4um
    if {$previous ne "" && $previous ne $cell} {
        load $previous -silent
    }
}

# flop: width 4.60, d (0.23, 3.00), ck (1.15, 2.60), ckb (1.61, 3.37), q (4.37, 3.00)
proc flop {} {
    flops::draw flop
}
