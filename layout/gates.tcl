namespace eval gates {}

# drawing helpers, coordinates in um from the cell origin
proc gates::rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc gates::pin {name layer x1 y1 x2 y2 {direction ""}} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
    label $name c $layer
    port make
    if {$direction ne ""} {port class $direction}
}

# mcon with its li1 and met1 pads, centred at x y
proc gates::mcon {x y} {
    gates::rect locali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    gates::rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

# poly contact with its poly pad, centred at x y
proc gates::polycontact {x y} {
    gates::rect poly [expr {$x - 0.135}] [expr {$y - 0.165}] [expr {$x + 0.135}] [expr {$y + 0.165}]
    gates::rect polycont [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    gates::rect locali [expr {$x - 0.085}] [expr {$y - 0.165}] [expr {$x + 0.085}] [expr {$y + 0.165}]
}

# empty cell of the leaf's name, rails, wells and taps
proc gates::start {name width} {
    variable previous [cellname list self]
    load $name -silent
    box values 0 0 0 0
    select top cell
    erase *
    box values -10um -10um [expr {$width + 10}]um 20um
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

proc gates::finish {width} {
    gates::pin vdd metal1 0 6.92 $width 7.40 inout
    gates::pin vss metal1 0 0 $width 0.48 inout
    select clear
    if {$::gates::previous ne "" && $::gates::previous ne "(UNNAMED)"} {
        load $::gates::previous -silent
    }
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
