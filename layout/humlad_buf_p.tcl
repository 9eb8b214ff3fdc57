# Humlad PMOS-input buffer layout

set cell humlad_buf_p
load $cell -silent
units microns
snap internal
drc off

# Load the geometry helpers
source [file join [file dirname [info script]] geometry.tcl]

# Draw a tap strip of the input pair's own well, clear of the supply spines
proc island {x2 y} {
    rect hvnsd 3.0 $y $x2 [expr {$y + 0.6}]
    rect hvnsc 3.15 [expr {$y + 0.15}] [expr {$x2 - 0.15}] [expr {$y + 0.45}]
    rect metal1 3.0 $y $x2 [expr {$y + 0.6}]
}

# Assign channel columns to the metal4 risers
# Each landing is kept, so that every riser spans its own landings.
array set column {
    gn 156.4 gp 157.6 vbn 158.8 vbp 160.0 nref 161.2 pbias 162.4
    refc 163.6 tail 164.8 mir 166.0 INN 167.2 INP 168.4
}
proc reach {net} { global column; expr {$column($net) + 0.2} }
proc land {net y {type via3}} {
    global column landings
    via $type $column($net) $y
    lappend landings($net) $y
}

# Draw row 1 with the NMOS output stage
nmos_output_row

# Place XMBOT, XMNREF and XMSINKP in row 2, the reference diode in the middle
tap sub 150.2 9.0
lassign [fet xmnref sg13_hv_nmos 3.0 10.4 6 24 6] left bottom
set top [expr {$bottom + 6}]
foreach k {0 2 4 6} { drop [stripe $left 24 $k] $bottom 9.0 }
tie [stripe $left 24 3] $top
foreach k {1 3 5} net {gn nref vbp} dy {1.4 2.9 4.4} {
    set x [stripe $left 24 $k]
    set y [expr {$bottom + $dy}]
    via via2 $x $y
    track $y [expr {$x - 0.2}] [reach $net]
    land $net $y
}
gatebar $left [expr {$left + 6 * 24.38 + 0.3}] $top

# Place the mirror XM3 (A) and XM4 (B) as A B B A over B A A B, with VSS dummies
foreach {row base drains} {
    a 18.0 {mir gn mir}
    b 27.0 {gn mir gn}
} {
    tap sub 155.0 $base
    set y0 [expr {$base + 1.4}]
    foreach name {xdumml xdummr} x {3.0 130.12} {
        lassign [fet $name$row sg13_hv_nmos $x $y0 6 24 1] left bottom
        set top [expr {$bottom + 6}]
        foreach k {0 1} { drop [stripe $left 24 $k] $bottom $base }
        gatebar $left [expr {$left + 24.68}] $top
        tie [stripe $left 24 0] $top
    }
    lassign [fet xmirror$row sg13_hv_nmos 30.0 $y0 6 24 4] left bottom
    foreach k {1 3} { drop [stripe $left 24 $k] $bottom $base }
    foreach k {0 2 4} net $drains {
        set x [stripe $left 24 $k]
        set y [expr {$bottom + ($net eq "mir" ? 1.5 : 3.0)}]
        if {$net eq "mir"} { tie $x $top }
        via via2 $x $y
        track $y [expr {$x - 0.2}] [reach $net]
        land $net $y
    }
    gatebar $left [expr {$left + 4 * 24.38 + 0.3}] $top
}

# Give the input pair a well of its own, joined to tail
# The bulk sits at the source for headroom at T63, so this well must stay
# 1.8 um clear of the VDD well (NW.b1).
rect nwell 2.3 35.9 52.0 51.5

# Cross-quad the input pair, A = XM1 (INN) and B = XM2 (INP)
# Each row holds a two-finger device with the tail stripe in the middle,
# A B below and B A above, and a tail dummy of the same size at each end.
foreach {row base drains gates} {
    a 36.6 {mir tail gn} {INN INP}
    b 44.6 {gn tail mir} {INP INN}
} {
    island 51.3 $base
    set y0 [expr {$base + 1.2}]
    foreach {name x} [list xdum${row}l 3.0 xdum${row}r 39.38] {
        lassign [fet $name sg13_hv_pmos $x $y0 4 10 1] left bottom
        set top [expr {$bottom + 4}]
        foreach k {0 1} { drop [stripe $left 10 $k] $bottom $base }
        gatebar $left [expr {$left + 10.68}] $top
        tie [stripe $left 10 0] $top
    }
    lassign [fet xpair$row sg13_hv_pmos 16.0 $y0 4 10 2] left bottom
    drop [stripe $left 10 1] $bottom $base
    set gy [expr {$top + 0.22}]
    foreach k {0 1 2} net $drains dy {0.6 1.6 2.6} {
        set x [stripe $left 10 $k]
        set y [expr {$bottom + $dy}]
        via via2 $x $y
        track $y [expr {$x - 0.2}] [reach $net]
        land $net $y
    }
    # Take the left gate up one track so it can cross over the right one
    lassign $gates crossing straight
    set x [finger $left 10 0]
    via via2 $x $gy
    rect metal3 [expr {$x - 0.15}] [expr {$gy - 0.15}] [expr {$x + 0.15}] [expr {$gy + 1.05}]
    track [expr {$gy + 0.9}] [expr {$x - 0.15}] [reach $crossing]
    land $crossing [expr {$gy + 0.9}]
    set x [finger $left 10 1]
    via via2 $x $gy
    track $gy [expr {$x - 0.2}] [reach $straight]
    land $straight $gy
}

# Cover the other PMOS rows with the VDD well
rect nwell 2.3 53.5 113.0 85.2

# Place XMIB, XMTAIL, XMREF, XMTOP and XMSRCN in row 7 on one pbias bar
tap well 112.0 54.2
foreach {name x nf net dy} {
    xmib 3.0 5 pbias 1.0
    xmtail 27.52 8 tail 2.2
    xmref 65.18 3 refc 3.4
    xmtop 80.94 3 gp 4.6
    xmsrcn 96.7 3 vbn 5.8
} {
    lassign [fet $name sg13_hv_pmos $x 55.4 8 4 $nf] left bottom
    set top [expr {$bottom + 8}]
    set y [expr {$bottom + $dy}]
    for {set k 0} {$k <= $nf} {incr k 2} { drop [stripe $left 4 $k] $bottom 54.2 }
    for {set k 1} {$k <= $nf} {incr k 2} {
        if {$name eq "xmib"} { tie [stripe $left 4 $k] $top }
        via via2 [stripe $left 4 $k] $y
    }
    track $y [expr {[stripe $left 4 1] - 0.2}] [reach $net]
    land $net $y
}
gatebar 3.62 [expr {$left + 3 * 4.38 + 0.3}] $top

# Place the IB cascodes XMIBC and XMREFC in row 8
tap well 43.0 65.6
lassign [fet xmibc sg13_hv_pmos 3.0 66.8 8 4 5] left bottom
set top [expr {$bottom + 8}]
foreach k {0 2 4} { via via2 [stripe $left 4 $k] 68.5 }
foreach k {1 3 5} { tie [stripe $left 4 $k] $top }
track 68.5 [expr {[stripe $left 4 0] - 0.2}] [reach pbias]
land pbias 68.5

lassign [fet xmrefc sg13_hv_pmos 27.52 66.8 8 4 3] left bottom
foreach k {0 2} { via via2 [stripe $left 4 $k] 70.0 }
foreach k {1 3} { via via2 [stripe $left 4 $k] 71.5 }
track 70.0 [expr {[stripe $left 4 0] - 0.2}] [reach refc]
track 71.5 [expr {[stripe $left 4 1] - 0.2}] [reach nref]
land refc 70.0
land nref 71.5
gatebar 3.62 [expr {$left + 3 * 4.38 + 0.3}] $top

# Draw row 9 with the PMOS output stage
pmos_output_row 77.0

# Lay the Miller capacitors over rows 3 to 9 and join their bottom plates
# The pair keeps its lower right corner, so a larger side grows it away from
# the channel, and the generator's own 30 um limit is lifted to the side.
set side 55
set plate [expr {$side + 1.2}]
set ycap 29.0
set xccn [expr {118.2 - $plate}]
set xccp [expr {$xccn - 2.8 - $plate}]
box values $xccp $ycap $xccp $ycap
magic::gencell sg13g2::cap_cmim xccp w $side l $side wmax $side lmax $side
box values $xccn $ycap $xccn $ycap
magic::gencell sg13g2::cap_cmim xccn w $side l $side wmax $side lmax $side
rect metal5 [expr {$xccn - 3.0}] [expr {$ycap + 5}] [expr {$xccn + 0.2}] [expr {$ycap + 50}]

# Bring both top plates down below the capacitors and across on metal5
foreach {net x y} [list gp [expr {$xccp + 23.0}] [expr {$ycap - 2.4}] gn [expr {$xccn + 23.0}] [expr {$ycap - 5.4}]] {
    rect metal6 $x [expr {$y - 1.0}] [expr {$x + 8.0}] [expr {$ycap + 1.5}]
    rect via5 [expr {$x + 3.5}] [expr {$y - 0.5}] [expr {$x + 4.5}] [expr {$y + 0.5}]
    rect metal5 [expr {$x + 3.0}] [expr {$y - 0.9}] [expr {[reach $net] + 0.2}] [expr {$y + 0.9}]
    land $net $y via4
}

# Strap OUT from both output bands to the capacitor plates
rect metal4 20.0 2.0 24.0 82.7
rect via3 20.3 2.2 23.7 5.4
rect via3 20.3 79.3 23.7 82.5
rect via4 20.3 [expr {$ycap + 5}] 23.7 [expr {$ycap + 50}]

# Run the risers up the channel
foreach net [array names landings] {
    set ys [lsort -real $landings($net)]
    riser $column($net) [expr {[lindex $ys 0] - 0.2}] [expr {[lindex $ys end] + 0.2}]
}

# Join the taps on the supply spines
rect metal1 0 -0.6 2.0 27.6
rect metal1 0 54.2 2.0 77.6

# Label the ports
port_label VSS 1.0 10.0 metal1
port_label VDD 1.0 65.0 metal1
port_label OUT 22.0 20.0 metal4
port_label IB 10.0 75.64 metal1
port_label INP $column(INP) 47.0 metal4
port_label INN $column(INN) 47.0 metal4

# Write the GDS
select top cell
puts "humlad_buf_p: [box width] x [box height] um"
gds write $cell
quit -noprompt
