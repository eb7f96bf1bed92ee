namespace eval gates {}

# drawing helpers, coordinates in um from the cell origin
proc gates::rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# rectangle and its mirror image about the centre of the cell being drawn
proc gates::mirrored {layer x1 y1 x2 y2} {
    variable cellwidth
    gates::rect $layer $x1 $y1 $x2 $y2
    gates::rect $layer [expr {$cellwidth - $x2}] $y1 [expr {$cellwidth - $x1}] $y2
}

proc gates::pin {name layer x1 y1 x2 y2 {direction ""}} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
    label $name c $layer
    port make
    if {$direction ne ""} {port class $direction}
}

# mcon on a li1 pad, centred at x y
proc gates::mcon {x y} {
    gates::rect locali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    gates::rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

# poly contact with its poly and li1 pads, centred at x y
proc gates::polycontact {x y} {
    gates::rect poly [expr {$x - 0.135}] [expr {$y - 0.165}] [expr {$x + 0.135}] [expr {$y + 0.165}]
    gates::rect polycont [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    gates::rect locali [expr {$x - 0.085}] [expr {$y - 0.165}] [expr {$x + 0.085}] [expr {$y + 0.165}]
}

# empty cell of the leaf's name with rails, well and taps
proc gates::start {name width} {
    variable previous
    variable cellwidth $width
    select clear
    set previous [cellname list window]
    load $name -silent
    select top cell
    erase *
    erase labels
    select clear

    gates::rect nwell 0 3.70 $width 7.40
    gates::rect metal1 0 0 $width 0.48
    gates::rect metal1 0 6.92 $width 7.40

    gates::rect psubdiff 0.14 0.07 [expr {$width - 0.14}] 0.41
    gates::rect psubdiffcont 0.26 0.155 [expr {$width - 0.26}] 0.325
    gates::rect locali 0.18 0.155 [expr {$width - 0.18}] 0.325
    gates::rect mcon 0.26 0.155 [expr {$width - 0.26}] 0.325

    gates::rect nsubdiff 0.20 6.88 [expr {$width - 0.20}] 7.22
    gates::rect nsubdiffcont 0.32 6.965 [expr {$width - 0.32}] 7.135
    gates::rect locali 0.24 6.965 [expr {$width - 0.24}] 7.135
    gates::rect mcon 0.32 6.965 [expr {$width - 0.32}] 7.135
}

# supply ports, then back to the cell that was loaded before
proc gates::finish {width} {
    variable previous
    gates::pin vdd metal1 0 6.92 $width 7.40 inout
    gates::pin vss metal1 0 0 $width 0.48 inout
    select clear
    load $previous -silent
}

# width 1.38, a (0.23, 3.10), y (1.15, 3.50)
proc inv {} {
    gates::start inv 1.38

    # nfet 0.84
    gates::rect ndiff 0.325 0.70 1.055 1.54
    gates::rect nfetlvt 0.615 0.70 0.765 1.54
    gates::rect ndiffc 0.385 0.76 0.555 1.48
    gates::rect ndiffc 0.825 0.76 0.995 1.48

    # pfet 1.68
    gates::rect pdiff 0.325 3.88 1.055 5.56
    gates::rect pfet 0.615 3.88 0.765 5.56
    gates::rect pdiffc 0.385 3.94 0.555 5.50
    gates::rect pdiffc 0.825 3.94 0.995 5.50

    # gate
    gates::rect poly 0.615 0.57 0.765 5.69
    gates::polycontact 0.25 3.10
    gates::rect poly 0.25 2.935 0.615 3.265

    # sources to rails
    gates::rect locali 0.385 0.155 0.555 1.56
    gates::rect locali 0.385 3.86 0.555 7.135

    # output
    gates::rect locali 0.825 0.68 0.995 5.58
    gates::rect locali 0.825 3.415 1.235 3.585
    gates::mcon 1.15 3.50

    # pins
    gates::mcon 0.25 3.10
    gates::pin a metal1 0.07 2.85 0.39 3.35 input
    gates::pin y metal1 0.99 3.25 1.31 3.75 output

    gates::finish 1.38
}

# width 2.76, a (0.69, 3.40), b (2.07, 3.15), y (1.15, 2.60)
proc nor2 {} {
    gates::start nor2 2.76

    # nfets 0.84, vss a y b vss
    gates::rect ndiff 0.355 0.70 1.525 1.54
    gates::rect nfetlvt 0.645 0.70 0.795 1.54
    gates::rect nfetlvt 1.085 0.70 1.235 1.54
    foreach x {0.415 0.855 1.295} {
        gates::rect ndiffc $x 0.76 [expr {$x + 0.17}] 1.48
    }
    gates::rect locali 0.415 0.155 0.585 1.56
    gates::rect locali 1.295 0.155 1.465 1.56

    # pfets 3.36 as two fingers of 1.68, vdd a stack b y b stack a vdd
    gates::rect pdiff 0.355 3.88 2.405 5.56
    foreach x {0.645 1.085 1.525 1.965} {
        gates::rect pfet $x 3.88 [expr {$x + 0.15}] 5.56
    }
    foreach x {0.415 0.855 1.295 1.735 2.175} {
        gates::rect pdiffc $x 3.94 [expr {$x + 0.17}] 5.50
    }
    gates::rect locali 0.415 3.86 0.585 7.135
    gates::rect locali 2.175 3.86 2.345 7.135

    # stack nodes joined above the pfets
    gates::rect locali 0.855 3.86 1.025 5.92
    gates::rect locali 1.735 3.86 1.905 5.92
    gates::rect locali 0.855 5.75 1.905 5.92

    # gate a, both outer pfet fingers joined above the stack strap
    gates::rect poly 0.645 0.57 0.795 6.05
    gates::rect poly 1.965 3.75 2.115 6.05
    gates::rect poly 0.645 5.90 2.115 6.05
    gates::polycontact 0.72 3.40
    gates::mcon 0.72 3.40

    # gate b
    gates::rect poly 1.085 0.57 1.235 5.69
    gates::rect poly 1.525 2.985 1.675 5.69
    gates::rect poly 1.085 2.985 2.07 3.315
    gates::polycontact 2.07 3.15
    gates::mcon 2.07 3.15

    # output, nfet drain up to the middle pfet contact
    gates::rect locali 0.855 0.68 1.025 2.75
    gates::rect locali 0.855 2.45 1.465 2.75
    gates::rect locali 1.295 2.45 1.465 5.58
    gates::mcon 1.15 2.60

    # pins
    gates::pin a metal1 0.53 3.15 0.85 3.65 input
    gates::pin b metal1 1.91 2.90 2.23 3.40 input
    gates::pin y metal1 0.99 2.35 1.31 2.85 output

    gates::finish 2.76
}

# width 7.36, s2 (0.69, 2.75), s1 (1.15, 2.75), d1 (2.53, 4.40), y (2.99, 4.40), d2 (3.45, 4.40), d3 (3.91, 4.40), d4 (4.83, 4.40), s4 (6.21, 2.75), s3 (6.67, 2.75)
proc selector4 {} {
    gates::start selector4 7.36

    # left half: s2b s2 vss s1 s1b | d1 s1 y s2 d2, the right half is its mirror
    foreach {left right} {0.205 2.065 2.335 3.545} {
        gates::mirrored ndiff $left 1.10 $right 1.94
    }
    foreach x {0.505 1.425 2.635 3.095} {
        gates::mirrored nfetlvt $x 1.10 [expr {$x + 0.15}] 1.94
    }
    foreach x {0.265 0.955 1.835 2.395 2.855 3.315} {
        gates::mirrored ndiffc $x 1.16 [expr {$x + 0.17}] 1.88
    }
    gates::mirrored locali 0.955 0.155 1.125 1.96

    gates::mirrored pdiff 0.205 3.88 2.065 4.72
    gates::mirrored pdiff 2.335 3.88 3.545 5.98
    foreach x {0.505 1.425} {
        gates::mirrored pfet $x 3.88 [expr {$x + 0.15}] 4.72
    }
    foreach x {2.635 3.095} {
        gates::mirrored pfet $x 3.88 [expr {$x + 0.15}] 5.98
    }
    foreach x {0.265 0.955 1.835} {
        gates::mirrored pdiffc $x 3.94 [expr {$x + 0.17}] 4.66
    }
    foreach x {2.395 2.855 3.315} {
        gates::mirrored pdiffc $x 3.94 [expr {$x + 0.17}] 5.92
    }
    gates::mirrored locali 0.955 3.86 1.125 7.135

    # local select s1: inverter gate, pass nfet joined under the strips, pass pfet from the inverter output
    gates::mirrored poly 1.425 0.97 1.575 4.85
    gates::mirrored poly 2.635 0.97 2.785 2.165
    gates::mirrored poly 1.425 2.015 2.785 2.165
    gates::mirrored locali 1.835 1.08 2.005 4.74
    gates::mirrored poly 2.635 3.415 2.785 6.11
    gates::mirrored poly 1.785 3.415 2.785 3.565
    gates::mirrored poly 1.785 3.235 2.055 3.565
    gates::mirrored polycont 1.835 3.315 2.005 3.485
    gates::mirrored poly 1.365 2.585 1.635 2.915
    gates::mirrored polycont 1.415 2.665 1.585 2.835
    gates::mirrored locali 1.065 2.665 1.585 2.835
    gates::mirrored locali 1.415 2.585 1.585 2.915

    # far select s2: inverter at the cell end, reached by met1 under the nfets and over the pfets
    gates::mirrored poly 0.505 0.57 0.655 4.85
    gates::mirrored poly 0.335 0.57 0.655 0.90
    gates::mirrored polycont 0.385 0.65 0.555 0.82
    gates::mirrored locali 0.385 0.57 0.555 0.90
    gates::mirrored poly 0.505 2.585 0.825 2.915
    gates::mirrored polycont 0.605 2.665 0.775 2.835
    gates::mirrored locali 0.605 2.585 0.775 2.915
    gates::mirrored poly 3.035 0.57 3.305 0.90
    gates::mirrored poly 3.095 0.57 3.245 2.07
    gates::mirrored polycont 3.085 0.65 3.255 0.82
    gates::mirrored locali 3.085 0.57 3.255 0.90
    gates::mirrored metal1 0.325 0.62 3.315 0.85
    gates::mirrored poly 3.095 3.75 3.245 6.465
    gates::mirrored poly 3.035 6.135 3.305 6.465
    gates::mirrored polycont 3.085 6.215 3.255 6.385
    gates::mirrored locali 3.005 6.215 3.335 6.385
    gates::mirrored locali 0.265 1.08 0.435 6.385
    gates::mirrored metal1 0.205 6.185 3.315 6.415
    foreach {x y} {0.47 0.735 3.17 0.735 0.35 6.30 3.17 6.30} {
        gates::mirrored mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    }

    # data strips, held off the output strips in the middle
    foreach {x jog} {2.395 -0.20 3.315 0.11} {
        set middle [expr {$x + $jog}]
        gates::mirrored locali $x 1.08 [expr {$x + 0.17}] 1.96
        gates::mirrored locali $x 3.86 [expr {$x + 0.17}] 6.00
        gates::mirrored locali [expr {min($x, $middle)}] 1.79 [expr {max($x, $middle) + 0.17}] 1.96
        gates::mirrored locali $middle 1.79 [expr {$middle + 0.17}] 4.03
        gates::mirrored locali [expr {min($x, $middle)}] 3.86 [expr {max($x, $middle) + 0.17}] 4.03
    }

    # output strips and the strap between the two pairs, under the pin band
    gates::mirrored locali 2.855 1.08 3.025 6.00
    gates::mirrored mcon 2.855 2.00 3.025 2.17
    gates::rect metal1 2.795 1.97 4.565 2.20

    # pins, data and output pads stepped onto their tracks
    gates::rect locali 2.395 4.315 2.615 4.485
    gates::rect locali 2.855 4.315 3.075 4.485
    gates::rect locali 3.315 4.315 3.535 4.485
    gates::rect locali 3.825 4.315 4.045 4.485
    gates::rect locali 4.745 4.315 4.965 4.485
    foreach x {0.69 1.15 6.21 6.67} {
        gates::mcon $x 2.75
    }
    foreach x {2.53 2.99 3.45 3.91 4.83} {
        gates::mcon $x 4.40
    }
    gates::pin s2 metal1 0.53 2.50 0.85 3.00 input
    gates::pin s1 metal1 0.99 2.50 1.31 3.00 input
    gates::pin d1 metal1 2.37 4.15 2.69 4.65 input
    gates::pin y metal1 2.83 4.15 3.15 4.65 output
    gates::pin d2 metal1 3.29 4.15 3.61 4.65 input
    gates::pin d3 metal1 3.75 4.15 4.07 4.65 input
    gates::pin d4 metal1 4.67 4.15 4.99 4.65 input
    gates::pin s4 metal1 6.05 2.50 6.37 3.00 input
    gates::pin s3 metal1 6.51 2.50 6.83 3.00 input

    gates::finish 7.36
}

# width 9.20, ckb (0.23, 3.00), ck (0.69, 4.10), d (1.15, 3.30), q (6.67, 4.40), qb (8.97, 4.40)
proc output_flop {} {
    gates::start output_flop 9.20

    # nfets, top edge at 1.96: d ckb master ck mnhold masterb vss master masterb ck slave ckb snhold slaveb vss slave slaveb
    gates::rect ndiff 1.005 1.12 1.705 1.96
    gates::rect ndiff 1.455 1.54 2.825 1.96
    gates::rect ndiff 2.52 0.70 3.76 1.96
    gates::rect ndiff 3.48 1.54 4.96 1.96
    gates::rect ndiff 4.545 0.70 5.41 1.96
    foreach {left right bottom} {
        1.305 1.455 1.12  1.78 1.93 1.54  2.295 2.445 1.54  2.825 2.975 0.70
        3.33 3.48 0.70  3.835 3.985 1.54  4.32 4.47 1.54  4.96 5.11 0.70
    } {
        gates::rect nfetlvt $left $bottom $right 1.96
    }

    # pfets, bottom edge at 3.88, same order with vdd
    gates::rect pdiff 1.005 3.88 1.705 4.72
    gates::rect pdiff 1.455 3.88 2.825 4.30
    gates::rect pdiff 2.52 3.88 3.255 6.40
    gates::rect pdiff 2.975 3.88 3.76 5.14
    gates::rect pdiff 3.48 3.88 4.96 4.30
    gates::rect pdiff 4.545 3.88 5.41 6.40
    foreach {left right top} {
        1.305 1.455 4.72  1.78 1.93 4.30  2.295 2.445 4.30  2.825 2.975 6.40
        3.33 3.48 5.14  3.835 3.985 4.30  4.32 4.47 4.30  4.96 5.11 6.40
    } {
        gates::rect pfet $left 3.88 $right $top
    }

    # output stage: vss slave q qb vss q qb slaveb vss
    gates::rect ndiff 6.14 0.70 6.87 1.96
    gates::rect ndiff 6.59 1.54 7.98 1.96
    gates::rect ndiff 7.70 0.70 8.43 1.96
    gates::rect pdiff 6.14 3.88 6.87 6.40
    gates::rect pdiff 6.59 3.88 7.98 4.72
    gates::rect pdiff 7.70 3.88 8.43 6.40
    foreach x {6.44 7.98} {
        gates::rect nfetlvt $x 0.70 [expr {$x + 0.15}] 1.96
        gates::rect pfet $x 3.88 [expr {$x + 0.15}] 6.40
    }
    foreach x {6.945 7.475} {
        gates::rect nfetlvt $x 1.54 [expr {$x + 0.15}] 1.96
        gates::rect pfet $x 3.88 [expr {$x + 0.15}] 4.72
    }

    # diffusion contacts
    foreach {x nbottom ntop pbottom ptop} {
        1.065 1.18 1.90 3.94 4.66  1.525 1.60 1.90 3.94 4.24  2.585 0.76 1.90 3.94 6.34
        3.045 0.76 1.90 3.94 6.34  3.55 0.76 1.90 3.94 5.08  4.72 0.76 1.90 3.94 6.34
        5.18 0.76 1.90 3.94 6.34  6.20 0.76 1.90 3.94 6.34  6.66 0.76 1.90 3.94 6.34
        7.20 1.60 1.90 4.02 4.66  7.74 0.76 1.90 3.94 6.34  8.20 0.76 1.82 3.94 6.34
    } {
        gates::rect ndiffc $x $nbottom [expr {$x + 0.17}] $ntop
        gates::rect pdiffc $x $pbottom [expr {$x + 0.17}] $ptop
    }

    # rails
    foreach {x ntop pbottom} {2.585 1.98 3.86 4.72 1.98 3.86 6.20 1.98 3.86 7.20 1.98 3.94 8.20 1.90 3.86} {
        gates::rect locali $x 0.155 [expr {$x + 0.17}] $ntop
        gates::rect locali $x $pbottom [expr {$x + 0.17}] 7.135
    }

    # storage and data strips, nfet to pfet
    foreach {x nbottom ptop} {
        1.065 1.10 4.74  1.525 1.52 4.32  3.045 0.68 6.42  3.55 0.68 5.16
        5.18 0.68 6.42  6.66 0.68 6.42  7.74 0.68 6.42
    } {
        gates::rect locali $x $nbottom [expr {$x + 0.17}] $ptop
    }

    # gates that run from nfet to pfet
    foreach {left bottom top} {
        2.295 1.41 4.43  2.825 0.57 6.53  4.32 1.41 4.43  4.96 0.57 6.53
        6.44 0.57 6.53  6.945 1.41 4.85  7.475 1.41 4.85  7.98 0.57 6.53
    } {
        gates::rect poly $left $bottom [expr {$left + 0.15}] $top
    }

    # master latch: inverter input and feedback gate
    gates::polycontact 2.79 2.995
    gates::rect locali 1.525 2.91 2.875 3.08
    gates::polycontact 2.37 3.535
    gates::rect locali 2.205 3.45 3.215 3.62

    # slave latch, output inverter inputs on bridges over their rails
    gates::polycontact 4.925 2.995
    gates::rect locali 3.55 2.91 5.01 3.08
    gates::polycontact 4.395 3.535
    gates::rect locali 4.23 3.45 5.35 3.62
    gates::rect poly 6.03 2.83 6.59 3.16
    gates::polycontact 6.165 2.995
    gates::rect poly 7.98 2.07 8.42 2.40
    gates::polycontact 8.285 2.235
    gates::rect locali 8.12 2.15 8.45 2.32

    # output keeper, q and qb crossed over the middle rail
    gates::polycontact 7.44 2.995
    gates::rect locali 6.66 2.91 7.525 3.08
    gates::polycontact 7.13 3.535
    gates::rect locali 7.045 3.45 8.83 3.62
    gates::rect locali 8.66 3.45 8.83 4.485

    # master clocks: both input gates out to the margin, feedback gates offset into the hold node
    gates::rect poly 1.305 0.99 1.455 2.22
    gates::rect poly 0.25 2.07 1.455 2.22
    gates::polycontact 0.25 2.235
    gates::rect locali 0.145 2.07 0.335 5.72
    gates::rect poly 1.305 3.45 1.455 4.85
    gates::rect poly 0.69 3.45 1.455 3.60
    gates::polycontact 0.69 3.535
    gates::rect locali 0.605 3.37 0.775 5.13
    gates::rect poly 1.78 1.41 1.93 2.40
    gates::polycontact 1.95 2.235
    gates::rect poly 1.78 3.75 1.93 5.72
    gates::rect poly 1.78 5.39 2.105 5.72
    gates::polycontact 2.105 5.555

    # slave clocks: pass nfet joined to the feedback pfet under the slave strip
    gates::rect poly 3.33 0.57 3.48 2.76
    gates::rect poly 3.33 2.61 3.985 2.76
    gates::rect poly 3.835 2.61 3.985 5.13
    gates::rect poly 3.835 4.80 4.1525 5.13
    gates::polycontact 4.155 4.965
    gates::rect poly 3.33 3.75 3.48 5.72
    gates::rect poly 3.33 5.39 3.635 5.72
    gates::polycontact 3.635 5.555
    gates::rect poly 3.835 1.41 3.985 2.40
    gates::polycontact 3.975 2.235
    gates::rect locali 3.89 2.15 4.64 2.32

    # clock lines above the pfets, ck below ckb
    foreach {x y} {0.69 4.965 1.95 2.235 4.155 4.965 0.23 5.555 2.105 5.555 3.635 5.555 4.555 2.235} {
        gates::mcon $x $y
    }
    gates::rect metal1 0.545 4.85 4.30 5.08
    gates::rect metal1 1.835 2.09 2.065 5.08
    gates::rect metal1 0.085 5.44 4.67 5.67
    gates::rect metal1 4.44 2.09 4.67 5.67

    # slave to the q inverter in the band, slaveb to the qb inverter under it
    foreach {x y} {4.925 2.995 6.165 2.995 5.265 2.235 8.285 2.235} {
        gates::mcon $x $y
    }
    gates::rect metal1 4.81 2.85 6.28 3.14
    gates::rect metal1 5.12 2.12 8.43 2.35

    # pins
    gates::mcon 0.23 3.00
    gates::mcon 0.69 4.10
    gates::mcon 1.15 3.30
    gates::rect locali 6.585 4.315 6.83 4.485
    gates::mcon 6.67 4.40
    gates::rect locali 8.66 4.315 9.055 4.485
    gates::mcon 8.97 4.40
    gates::pin d metal1 0.99 3.05 1.31 3.55 input
    gates::pin ck metal1 0.53 3.85 0.85 4.35 input
    gates::pin ckb metal1 0.07 2.75 0.39 3.25 input
    gates::pin q metal1 6.51 4.15 6.83 4.65 output
    gates::pin qb metal1 8.81 4.15 9.13 4.65 output

    gates::finish 9.20
}
