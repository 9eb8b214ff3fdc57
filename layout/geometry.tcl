# Humlad buffer layout geometry

# Paint boxes, vias and straight wires
proc rect {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

proc via {type x y} {
    rect $type [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc track {y x1 x2} {
    rect metal3 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
}

proc riser {x y1 y2} {
    rect metal4 [expr {$x - 0.2}] $y1 [expr {$x + 0.2}] $y2
}

# Place a kit transistor with its lower left corner at x y
# The gate contacts sit on top only, so the sources can drop straight to
# the tap below. Returns the left edge of the active area and its bottom.
# Gates of l = 0.5 take viagate 0, because the metal2 pads that the kit
# draws on them are under the metal2 minimum area.
proc fet {name type x y w l nf {viagate 100}} {
    box values $x $y $x $y
    magic::gencell sg13g2::$type $name w $w l $l nf $nf topc 1 botc 0 viagate $viagate
    if {$type eq "sg13_hv_pmos"} {
        return [list [expr {$x + 0.62}] [expr {$y + 0.62}]]
    }
    return [list $x [expr {$y + 0.18}]]
}

# Locate source and drain stripe k and gate finger j
proc stripe {left l k} { expr {$left + 0.15 + $k * ($l + 0.38)} }
proc finger {left l j} { expr {$left + 0.34 + $l / 2.0 + $j * ($l + 0.38)} }

# Join the gate contacts of a row of fingers on metal1
proc gatebar {x1 x2 top} {
    rect metal1 $x1 [expr {$top + 0.115}] $x2 [expr {$top + 0.325}]
}

# Tie a stripe to the gate bar above it (diode connection)
proc tie {x top} {
    rect metal1 [expr {$x - 0.15}] [expr {$top - 0.1}] [expr {$x + 0.15}] [expr {$top + 0.2}]
}

# Drop a source stripe to the tap strip below it
proc drop {x bottom tap} {
    rect metal1 [expr {$x - 0.15}] [expr {$tap + 0.3}] [expr {$x + 0.15}] [expr {$bottom + 0.1}]
}

# Draw a tap strip from the supply spine at x = 0 to x2
proc tap {kind x2 y} {
    if {$kind eq "sub"} {
        set diff hvpsd
        set cont hvpsc
    } else {
        set diff hvnsd
        set cont hvnsc
    }
    rect $diff 3.0 $y $x2 [expr {$y + 0.6}]
    rect $cont 3.15 [expr {$y + 0.15}] [expr {$x2 - 0.15}] [expr {$y + 0.45}]
    rect metal1 0 $y $x2 [expr {$y + 0.6}]
}

# Label a port on metal
proc port_label {net x y layer} {
    box values $x $y $x $y
    label $net c $layer
    port make
}

# Draw row 1, the NMOS output device with its class-AB stack beside it
# Both buffers share their output rows, and each script gives its own reach and land.
proc nmos_output_row {} {
    tap sub 131.0 0.0
    rect metal1 0 -0.6 113.7 0.0

    # Place the NMOS output XMNO in row 1
    lassign [fet xmno sg13_hv_nmos 3.0 1.6 5 1 80] left bottom
    set top [expr {$bottom + 5}]
    for {set k 0} {$k <= 80} {incr k 2} { drop [stripe $left 1 $k] $bottom 0.0 }
    for {set k 1} {$k < 80} {incr k 2} {
        foreach y {2.2 3.0 3.8 4.6 5.4} { via via2 [stripe $left 1 $k] $y }
    }
    rect metal3 [expr {[stripe $left 1 1] - 0.2}] 2.0 [expr {[stripe $left 1 79] + 0.2}] 5.6
    gatebar $left [expr {$left + 80 * 1.38 + 0.3}] $top
    set x [finger $left 1 79]
    via via2 $x 7.0
    rect metal3 [expr {$x - 0.15}] 6.85 [expr {$x + 0.15}] 8.25
    track 8.1 [expr {$x - 0.15}] [reach gn]
    land gn 8.1

    # Stack XMNS1 and XMNS2
    lassign [fet xmns1 sg13_hv_nmos 116.0 1.6 5 1 3] left bottom
    foreach k {0 2} { drop [stripe $left 1 $k] $bottom 0.0 }
    foreach k {1 3} { tie [stripe $left 1 $k] $top; via via2 [stripe $left 1 $k] 2.4 }
    gatebar $left [expr {$left + 4.44}] $top

    lassign [fet xmns2 sg13_hv_nmos 122.0 1.6 5 1 3] left bottom
    foreach k {0 2} { via via2 [stripe $left 1 $k] 2.4 }
    foreach k {1 3} { tie [stripe $left 1 $k] $top; via via2 [stripe $left 1 $k] 3.4 }
    track 2.4 117.33 125.11
    track 3.4 123.33 [reach vbn]
    land vbn 3.4

    # Place XMNF from gn to gp, gate on the XMNS2 bar
    lassign [fet xmnf sg13_hv_nmos 128.0 1.6 5 1 1] left bottom
    gatebar 122.0 [expr {$left + 1.68}] $top
    via via2 [stripe $left 1 0] 6.0
    rect metal3 [expr {[stripe $left 1 0] - 0.15}] 5.85 [expr {[stripe $left 1 0] + 0.15}] 8.25
    via via2 [stripe $left 1 1] 5.0
    track 5.0 [expr {[stripe $left 1 1] - 0.2}] [reach gp]
    land gp 5.0
}

# Draw the PMOS output device with its class-AB stack beside it, on the tap strip at y
proc pmos_output_row {y} {
    tap well 91.0 $y
    rect metal1 0 [expr {$y - 0.6}] 75.0 $y

    # Place the PMOS output XMPO
    lassign [fet xmpo sg13_hv_pmos 3.0 [expr {$y + 1.2}] 5 0.5 80 0] left bottom
    set top [expr {$bottom + 5}]
    for {set k 0} {$k <= 80} {incr k 2} { drop [stripe $left 0.5 $k] $bottom $y }
    for {set k 1} {$k < 80} {incr k 2} {
        foreach dy {2.3 3.1 3.9 4.7 5.5} { via via2 [stripe $left 0.5 $k] [expr {$y + $dy}] }
    }
    rect metal3 [expr {[stripe $left 0.5 1] - 0.2}] [expr {$y + 2.1}] [expr {[stripe $left 0.5 79] + 0.2}] [expr {$y + 5.7}]
    gatebar $left [expr {$left + 80 * 0.88 + 0.3}] $top
    # Lift the gate bar above the drain stripes before changing to metal2
    set x [finger $left 0.5 79]
    rect metal1 [expr {$x - 0.15}] [expr {$y + 7.0}] [expr {$x + 0.15}] [expr {$y + 7.9}]
    via via1 $x [expr {$y + 7.6}]
    rect metal2 [expr {$x - 0.3}] [expr {$y + 7.4}] [expr {$x + 0.3}] [expr {$y + 7.8}]
    via via2 $x [expr {$y + 7.6}]
    track [expr {$y + 7.6}] [expr {$x - 0.2}] [reach gp]
    land gp [expr {$y + 7.6}]

    # Stack XMPS1 and XMPS2
    lassign [fet xmps1 sg13_hv_pmos 77.0 [expr {$y + 1.2}] 5 0.5 3 0] left bottom
    foreach k {0 2} { drop [stripe $left 0.5 $k] $bottom $y }
    foreach k {1 3} { tie [stripe $left 0.5 $k] $top; via via2 [stripe $left 0.5 $k] [expr {$y + 2.4}] }
    gatebar $left [expr {$left + 2.94}] $top

    lassign [fet xmps2 sg13_hv_pmos 82.0 [expr {$y + 1.2}] 5 0.5 3 0] left bottom
    foreach k {0 2} { via via2 [stripe $left 0.5 $k] [expr {$y + 2.4}] }
    foreach k {1 3} { tie [stripe $left 0.5 $k] $top; via via2 [stripe $left 0.5 $k] [expr {$y + 3.2}] }
    track [expr {$y + 2.4}] 78.45 84.73
    track [expr {$y + 3.2}] 83.45 [reach vbp]
    land vbp [expr {$y + 3.2}]

    # Place XMPF from gp to gn, gate on the XMPS2 bar
    lassign [fet xmpf sg13_hv_pmos 87.0 [expr {$y + 1.2}] 5 0.5 1 0] left bottom
    gatebar 82.62 [expr {$left + 1.18}] $top
    via via2 [stripe $left 0.5 0] [expr {$y + 4.0}]
    via via2 [stripe $left 0.5 1] [expr {$y + 4.8}]
    track [expr {$y + 4.0}] [expr {[stripe $left 0.5 0] - 0.2}] [reach gp]
    track [expr {$y + 4.8}] [expr {[stripe $left 0.5 1] - 0.2}] [reach gn]
    land gp [expr {$y + 4.0}]
    land gn [expr {$y + 4.8}]
}
