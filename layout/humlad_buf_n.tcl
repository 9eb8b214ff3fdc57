# Humlad NMOS-input buffer layout

set cell humlad_buf_n
load $cell -silent
units microns
snap internal
drc off

# Load the geometry helpers
source [file join [file dirname [info script]] geometry.tcl]

# Assign channel columns to the metal4 risers
array set column {
    gn 154.0 gp 155.2 vbn 156.4 vbp 157.6 nbias 158.8 refc 160.0
    sinkc 161.2 pref 162.4 tail 163.6 mir 164.8 INN 166.0 INP 167.2
}
proc reach {net} { global column; expr {$column($net) + 0.2} }
proc land {net y} { global column; via via3 $column($net) $y }

# Draw row 1 with the NMOS output stage
nmos_output_row

# Interleave XMREF (A) and XMBOT (B) as A A B B B B A A in row 2
tap sub 135.0 9.0
lassign [fet xmrefbot sg13_hv_nmos 3.0 10.4 12 16 8] left bottom
set top [expr {$bottom + 12}]
foreach k {0 2 4 6 8} { drop [stripe $left 16 $k] $bottom 9.0 }
foreach k {1 7} { via via2 [stripe $left 16 $k] 12.0 }
foreach k {3 5} { via via2 [stripe $left 16 $k] 13.0 }
track 12.0 [expr {[stripe $left 16 1] - 0.2}] [reach refc]
track 13.0 [expr {[stripe $left 16 3] - 0.2}] [reach gn]
land refc 12.0
land gn 13.0
gatebar $left [expr {$left + 8 * 16.38 + 0.3}] $top
set x [finger $left 16 7]
via via2 $x 22.8
track 22.8 [expr {$x - 0.2}] [reach nbias]
land nbias 22.8

# Place XMSINKP in row 3
tap sub 131.0 25.0
lassign [fet xmsinkp sg13_hv_nmos 3.0 26.4 12 16 4] left bottom
set top [expr {$bottom + 12}]
foreach k {0 2 4} { drop [stripe $left 16 $k] $bottom 25.0 }
foreach k {1 3} { via via2 [stripe $left 16 $k] 27.6 }
track 27.6 [expr {[stripe $left 16 1] - 0.2}] [reach sinkc]
land sinkc 27.6
gatebar $left [expr {$left + 4 * 16.38 + 0.3}] $top
set x [finger $left 16 3]
via via2 $x 38.8
track 38.8 [expr {$x - 0.2}] [reach nbias]
land nbias 38.8

# Place XMIB and XMTAIL beside it, gates joined on one bar
lassign [fet xmib sg13_hv_nmos 71.0 26.4 4 4 5] left bottom
set top [expr {$bottom + 4}]
foreach k {0 2 4} { drop [stripe $left 4 $k] $bottom 25.0 }
foreach k {1 3 5} { tie [stripe $left 4 $k] $top }

lassign [fet xmtail sg13_hv_nmos 95.5 26.4 4 4 8] left bottom
foreach k {0 2 4 6 8} { drop [stripe $left 4 $k] $bottom 25.0 }
foreach k {1 3 5 7} { via via2 [stripe $left 4 $k] 29.2 }
track 29.2 [expr {[stripe $left 4 1] - 0.2}] [reach tail]
land tail 29.2
gatebar 71.0 [expr {$left + 8 * 4.38 + 0.3}] $top
set x [finger $left 4 7]
via via2 $x 30.8
track 30.8 [expr {$x - 0.2}] [reach nbias]
land nbias 30.8

# Place the IB cascodes XMIBC, XMREFC and XMSINKPC in row 4
tap sub 58.0 40.0
lassign [fet xmibc sg13_hv_nmos 3.0 41.4 4 4 5] left bottom
set top [expr {$bottom + 4}]
foreach k {0 2 4} { via via2 [stripe $left 4 $k] 42.0 }
foreach k {1 3 5} { tie [stripe $left 4 $k] $top }
track 42.0 [expr {[stripe $left 4 0] - 0.2}] [reach nbias]
land nbias 42.0

lassign [fet xmrefc sg13_hv_nmos 28.0 41.4 4 4 3] left bottom
foreach k {0 2} { via via2 [stripe $left 4 $k] 42.6 }
foreach k {1 3} { via via2 [stripe $left 4 $k] 43.2 }
track 42.6 [expr {[stripe $left 4 0] - 0.2}] [reach refc]
track 43.2 [expr {[stripe $left 4 1] - 0.2}] [reach pref]
land refc 42.6
land pref 43.2

lassign [fet xmsinkpc sg13_hv_nmos 44.0 41.4 4 4 3] left bottom
foreach k {0 2} { via via2 [stripe $left 4 $k] 43.8 }
foreach k {1 3} { via via2 [stripe $left 4 $k] 44.4 }
track 43.8 [expr {[stripe $left 4 0] - 0.2}] [reach sinkc]
track 44.4 [expr {[stripe $left 4 1] - 0.2}] [reach vbp]
land sinkc 43.8
land vbp 44.4
gatebar 3.0 [expr {$left + 3 * 4.38 + 0.3}] $top

# Cross-quad the input pair, A = XM1 (INN) and B = XM2 (INP)
# Each row holds a two-finger device with the tail stripe in the middle,
# A B below and B A above, and a VSS dummy of the same size at each end.
foreach {row base drains gates} {
    a 47.0 {mir tail gp} {INN INP}
    b 54.0 {gp tail mir} {INP INN}
} {
    tap sub 122.0 $base
    set y0 [expr {$base + 1.4}]
    foreach {name x} [list xdum${row}l 3.0 xdum${row}r 92.5] {
        lassign [fet $name sg13_hv_nmos $x $y0 3.2 28 1] left bottom
        set top [expr {$bottom + 3.2}]
        foreach k {0 1} { drop [stripe $left 28 $k] $bottom $base }
        gatebar $left [expr {$left + 28.68}] $top
        tie [stripe $left 28 0] $top
    }
    lassign [fet xpair$row sg13_hv_nmos 33.5 $y0 3.2 28 2] left bottom
    set gy [expr {$top + 0.22}]
    foreach k {0 1 2} net $drains dy {0.4 1.2 2.0} {
        set x [stripe $left 28 $k]
        set y [expr {$bottom + $dy}]
        via via2 $x $y
        track $y [expr {$x - 0.2}] [reach $net]
        land $net $y
    }
    # Take the left gate up one track so it can cross over the right one
    lassign $gates crossing straight
    via via2 45.0 $gy
    rect metal3 44.85 [expr {$gy - 0.15}] 45.15 [expr {$gy + 1.05}]
    track [expr {$gy + 0.9}] 44.85 [reach $crossing]
    land $crossing [expr {$gy + 0.9}]
    via via2 80.0 $gy
    track $gy 79.8 [reach $straight]
    land $straight $gy
}

# Cover the PMOS rows with one n-well
rect nwell 2.3 62.3 152.0 95.2

# Place the mirror XM3 (A) and XM4 (B) as A B B A with VDD dummies
tap well 73.0 63.0
foreach {name x} {xdum6l 3.0 xdum6r 60.5} {
    lassign [fet $name sg13_hv_pmos $x 64.2 10 10 1] left bottom
    set top [expr {$bottom + 10}]
    foreach k {0 1} { drop [stripe $left 10 $k] $bottom 63.0 }
    gatebar $left [expr {$left + 10.68}] $top
    tie [stripe $left 10 0] $top
}
lassign [fet xmirror sg13_hv_pmos 16.0 64.2 10 10 4] left bottom
foreach k {1 3} { drop [stripe $left 10 $k] $bottom 63.0 }
foreach k {0 4} { tie [stripe $left 10 $k] $top; via via2 [stripe $left 10 $k] 66.0 }
via via2 [stripe $left 10 2] 67.0
gatebar $left [expr {$left + 4 * 10.38 + 0.3}] $top
track 66.0 [expr {[stripe $left 10 0] - 0.2}] [reach mir]
track 67.0 [expr {[stripe $left 10 2] - 0.2}] [reach gp]
land mir 66.0
land gp 67.0

# Place XMTOP, XMPREF and XMSRCN side by side
tap well 151.0 77.0
lassign [fet xmpref sg13_hv_pmos 3.0 78.2 6 24 6] left bottom
set top [expr {$bottom + 6}]
foreach k {0 2 4 6} { drop [stripe $left 24 $k] $bottom 77.0 }
tie [stripe $left 24 3] $top
gatebar $left [expr {$left + 6 * 24.38 + 0.3}] $top
foreach k {1 3 5} net {gp pref vbn} y {80.0 81.0 82.0} {
    set x [stripe $left 24 $k]
    via via2 $x $y
    track $y [expr {$x - 0.2}] [reach $net]
    land $net $y
}

# Draw row 8 with the PMOS output stage
pmos_output_row 87.0

# Lay the Miller capacitors over the upper rows and join their bottom plates
box values 3.0 40.0 3.0 40.0
magic::gencell sg13g2::cap_cmim xccp w 55 l 55 wmax 75 lmax 75
box values 62.0 40.0 62.0 40.0
magic::gencell sg13g2::cap_cmim xccn w 55 l 55 wmax 75 lmax 75
rect metal5 59.0 45.0 62.2 90.0

# Bring the XCCP top plate down and across to gp on metal5
rect metal6 26.0 35.0 34.0 41.5
rect via5 29.5 36.0 30.5 37.0
rect metal5 29.0 35.6 [expr {[reach gp] + 0.2}] 37.4
via via4 $column(gp) 36.5

# Bring the XCCN top plate out to gn in the channel
rect metal6 117.0 66.0 155.0 70.0
rect via5 153.5 67.5 154.5 68.5
rect metal5 153.4 67.4 154.6 68.6
via via4 $column(gn) 68.0

# Strap OUT from both output bands to the capacitor plates
rect metal4 20.0 2.0 24.0 92.7
rect via3 20.3 2.2 23.7 5.4
rect via3 20.3 89.3 23.7 92.5
rect via4 20.3 45.0 23.7 90.0

# Run the risers up the channel
riser $column(gn) 7.9 92.0
riser $column(gp) 4.8 94.8
riser $column(vbn) 3.2 82.2
riser $column(vbp) 44.2 90.4
riser $column(nbias) 22.6 42.2
riser $column(refc) 11.8 42.8
riser $column(sinkc) 27.4 44.0
riser $column(pref) 43.0 81.2
riser $column(tail) 29.0 57.0
riser $column(mir) 48.8 66.2
riser $column(INN) 51.8 60.1
riser $column(INP) 51.8 60.1

# Join the taps on the supply spines
rect metal1 0 -0.6 2.0 54.6
rect metal1 0 63.0 2.0 87.6

# Label the ports
port_label VSS 1.0 20.0 metal1
port_label VDD 1.0 75.0 metal1
port_label OUT 22.0 30.0 metal4
port_label IB 10.0 45.8 metal1
port_label INP $column(INP) 56.0 metal4
port_label INN $column(INN) 56.0 metal4

# Write the GDS
select top cell
puts "humlad_buf_n: [box width] x [box height] um"
gds write $cell
quit -noprompt
