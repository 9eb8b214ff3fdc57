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
