# Humlad bias layout

set cell humlad_bias
load $cell -silent
units microns
snap internal
drc off

# Paint boxes, vias and straight wires
proc rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] \
        [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

proc via {type x y} {
    set metals {via1 {m1 m2} via2 {m2 m3} via3 {m3 m4} via4 {m4 m5}}
    foreach layer [dict get $metals $type] {
        rect $layer [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    }
    rect $type [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc vertical {layer x y1 y2 {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

proc horizontal {layer y x1 x2 {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

# Move a placed instance so that its center is at x y
# Every generated cell here is symmetric about its own origin.
proc center {name x y} {
    select cell $name
    set bbox [box values]
    move to [expr {$x - ([lindex $bbox 2] - [lindex $bbox 0]) / 2.0}] \
        [expr {$y - ([lindex $bbox 3] - [lindex $bbox 1]) / 2.0}]
    select clear
}

# Place one MOS from the kit's generator
# The row is given by its guard-ring line on the source/drain side, and a
# flipped device has its gate below. The gate contact is drawn on one side
# only, so the sources and drains leave on the other side in metal2. Without
# the second contact the generator puts the ring too close to the gate
# (pSD.i1), so set_y_to_guard moves it 0.2 um further out.
proc mos {name type w l nf x ring flip} {
    global devices
    set side [expr {$flip ? -1 : 1}]
    set y [expr {$ring + $side * ($w / 2.0 + 0.695)}]
    box values 0 0 0 0
    magic::gencell sg13g2::$type $name w $w l $l nf $nf m 1 guard 1 \
        topc 1 botc 0 viasrc 100 viadrn 100 viagate 100 set_y_to_guard 0.42
    if {$flip} {
        select cell $name
        upsidedown
    }
    center $name $x $y
    set devices($name) [dict create w $w l $l nf $nf x $x y $y side $side]
}

# Look up where the generator put a device's strips, gates and ring
# The offsets are those of the generator with the settings above: strips at a
# pitch of l + 0.38 um, diffusion center 0.095 um off the origin, gate contact
# at w/2 + 0.125 um and ring at w/2 + 0.695 um.
proc param {name key} {
    global devices
    return [dict get $devices($name) $key]
}

proc strip_x {name i} {
    expr {[param $name x] + ($i - [param $name nf] / 2.0) * ([param $name l] + 0.38)}
}

proc gate_x {name i} {
    expr {[param $name x] + ($i - ([param $name nf] - 1) / 2.0) * ([param $name l] + 0.38)}
}

proc strip_y {name} {
    expr {[param $name y] - 0.095 * [param $name side]}
}

proc gate_y {name} {
    expr {[param $name y] + [param $name side] * ([param $name w] / 2.0 + 0.125)}
}

# Ring line on the gate side (1) or on the source/drain side (-1)
proc ring_y {name which} {
    expr {[param $name y] + $which * [param $name side] * ([param $name w] / 2.0 + 0.695)}
}

proc ring_x {name which} {
    expr {[param $name x] + $which * ([param $name nf] * ([param $name l] + 0.38) / 2.0 + 0.51)}
}

# Keep one metal3 track for each net in each channel
# Every stub and trunk adds its x, and draw_tracks spans them at the end.
proc track {channel net y} {
    global tracks
    dict set tracks $channel $net [dict create y $y xs {}]
}

proc track_y {channel net} {
    global tracks
    dict get $tracks $channel $net y
}

proc extend {channel net x} {
    global tracks
    dict with tracks $channel $net {lappend xs $x}
}

proc draw_tracks {} {
    global tracks
    dict for {channel nets} $tracks {
        dict for {net data} $nets {
            set xs [lsort -real [dict get $data xs]]
            if {[llength $xs] == 0} continue
            horizontal m3 [dict get $data y] [expr {[lindex $xs 0] - 0.15}] [expr {[lindex $xs end] + 0.15}]
        }
    }
}

# Run a metal2 stub from a terminal to its track
proc stub {channel net x y} {
    set y_track [track_y $channel $net]
    vertical m2 $x $y $y_track
    via via2 $x $y_track
    extend $channel $net $x
}

# Wire sources and drains, even strips to one net and odd strips to the other
proc source_drain {name channel even odd} {
    for {set i 0} {$i <= [param $name nf]} {incr i} {
        stub $channel [expr {$i % 2 ? $odd : $even}] [strip_x $name $i] [strip_y $name]
    }
}

proc gate {name channel net} {
    for {set i 0} {$i < [param $name nf]} {incr i} {
        stub $channel $net [gate_x $name $i] [gate_y $name]
    }
}

# Tie the guard ring to the stub of strip i where the stub crosses it
proc bulk {name i} {
    via via1 [strip_x $name $i] [ring_y $name -1]
}

# Short a dummy, or the plates of a gate capacitor, to its own guard ring
proc short_to_ring {name {gate 1}} {
    for {set i 0} {$i <= [param $name nf]} {incr i} {
        vertical m1 [strip_x $name $i] [strip_y $name] [ring_y $name -1] 0.26
    }
    if {$gate} {
        for {set i 0} {$i < [param $name nf]} {incr i} {
            vertical m1 [gate_x $name $i] [gate_y $name] [ring_y $name 1] 0.3
        }
    }
}

# Join guard rings of two rows, or of neighbors in a row, in metal1
proc bridge {x y1 y2} {
    vertical m1 $x $y1 $y2 0.5
}

proc bridge_row {y x1 x2} {
    horizontal m1 $y $x1 $x2 0.3
}

# Run a metal4 trunk through a list of channels
proc trunk {net x channels} {
    set ys {}
    foreach channel $channels {
        set y [track_y $channel $net]
        lappend ys $y
        via via3 $x $y
        extend $channel $net $x
    }
    vertical m4 $x [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]
}

# Cover a row of devices with one thick-oxide area
proc oxide_band {names} {
    global oxide
    set xs {}
    set ys {}
    foreach name $names {
        lappend xs [ring_x $name -1] [ring_x $name 1]
        lappend ys [ring_y $name -1] [ring_y $name 1]
    }
    lappend oxide [expr {[tcl::mathfunc::min {*}$xs] - 0.45}] \
        [expr {[tcl::mathfunc::min {*}$ys] - 0.45}] \
        [expr {[tcl::mathfunc::max {*}$xs] + 0.45}] \
        [expr {[tcl::mathfunc::max {*}$ys] + 0.45}]
}

proc port_label {net x y layer} {
    box values $x $y $x $y
    label $net c $layer
    port make
}

# Set out rows and channels, bottom to top
# A row is set by the guard-ring line facing its source/drain channel. Inside
# a channel the nets of the lower row take the lower tracks, so stubs from the
# two rows meet only on a shared net.
set ring_nbank 5.0
set ring_ncasc 8.2
set ring_nref 17.18
set ring_nup 26.78
set ring_pbank 49.16
set ring_pcasc 52.36
set ring_pull 61.84

# Give each channel its tracks
# Nets local to one column share a track height, as their spans never overlap.
track ch0 nbank 0.81

track ch1 VSS 5.8
foreach net {nbank_src nsrc0 nsrc1 nsrc2 nsrc3 nsrc4 nsrc5 nsrc6} {track ch1 $net 6.6}
foreach net {nbank IBP0 IBP1 IBP2 IBP3 IBP4 IBP5 IBP6} {track ch1 $net 7.4}

foreach {net y} {ncasc 12.39 vref 13.19 kick 13.99} {track ch2 $net $y}

set y [expr {$ring_nref + 0.8}]
foreach net {VSS pcasc kick ncasc sense master half pgate drive pbank vref} {
    track ch3 $net $y
    set y [expr {$y + 0.8}]
}

set y 38.97
foreach net {ncasc FAST drive pbank pgate pcasc} {
    track ch4 $net $y
    set y [expr {$y + 0.8}]
}

track ch5 VDD 49.96
foreach net {pbank_src feed_src psrc0 psrc1 psrc2 psrc3 psrc4 psrc5 core1 core2 ncasc_src} {
    track ch5 $net 50.76
}
foreach net {pbank nbank IBN0 IBN1 IBN2 IBN3 IBN4 IBN5 drive pgate ncasc pcasc} {
    track ch5 $net 51.56
}

foreach {net y} {pcasc 58.55 VSS 59.35} {track ch6 $net $y}

foreach {net y} {VDD 62.64 kick 63.44 VSS 64.24 vref 65.04 drive 65.84} {track ch7 $net $y}

# Place the NMOS bank mirror and cascodes, dummies at both ends
puts "humlad_bias: NMOS bank"
set nmos_legs {}
for {set k 0} {$k < 7} {incr k} {lappend nmos_legs [expr {17.19 + 10.38 * $k}]}
set x_dummy [expr {[lindex $nmos_legs end] + 4.89 + 0.6 + 2.7}]

mos DUMMY_NBANK_L sg13_hv_nmos 2 4 1 3.0 $ring_nbank 1
mos DUMMY_NCASC_L sg13_hv_nmos 2 1 1 3.0 $ring_ncasc 0
mos XMNBANK sg13_hv_nmos 2 4 1 9.0 $ring_nbank 1
mos XMNBANK_C sg13_hv_nmos 2 1 1 9.0 $ring_ncasc 0
for {set k 0} {$k < 7} {incr k} {
    mos XMNLEG$k sg13_hv_nmos 2 4 2 [lindex $nmos_legs $k] $ring_nbank 1
    mos XMNLEG${k}C sg13_hv_nmos 2 1 2 [lindex $nmos_legs $k] $ring_ncasc 0
}
mos DUMMY_NBANK_R sg13_hv_nmos 2 4 1 $x_dummy $ring_nbank 1
mos DUMMY_NCASC_R sg13_hv_nmos 2 1 1 $x_dummy $ring_ncasc 0

# Wire the NMOS bank
gate XMNBANK ch0 nbank
source_drain XMNBANK ch1 nbank_src VSS
bulk XMNBANK 1
gate XMNBANK_C ch2 ncasc
source_drain XMNBANK_C ch1 nbank nbank_src
bridge 9.0 $ring_nbank $ring_ncasc
for {set k 0} {$k < 7} {incr k} {
    set x [lindex $nmos_legs $k]
    gate XMNLEG$k ch0 nbank
    source_drain XMNLEG$k ch1 nsrc$k VSS
    bulk XMNLEG$k 1
    gate XMNLEG${k}C ch2 ncasc
    source_drain XMNLEG${k}C ch1 IBP$k nsrc$k
    bridge $x $ring_nbank $ring_ncasc
}

# Tie the NMOS bank dummies to their neighbors' rings
foreach name {DUMMY_NBANK_L DUMMY_NCASC_L DUMMY_NBANK_R DUMMY_NCASC_R} {short_to_ring $name}
bridge_row $ring_nbank [ring_x DUMMY_NBANK_L 1] [ring_x XMNBANK -1]
bridge_row $ring_nbank [ring_x XMNLEG6 1] [ring_x DUMMY_NBANK_R -1]
bridge 3.0 $ring_nbank $ring_ncasc
bridge $x_dummy $ring_nbank $ring_ncasc

# Place the NMOS on vref, the kick pair and the ncasc diode
puts "humlad_bias: vref row"
mos DUMMY_NREF_L sg13_hv_nmos 1 10 1 6.0 $ring_nref 1
mos XMN1 sg13_hv_nmos 1 10 2 23.19 $ring_nref 1
mos XMMASTER sg13_hv_nmos 1 10 1 40.38 $ring_nref 1
mos XMMASTER_HALF sg13_hv_nmos 1.2 10 1 52.38 $ring_nref 1
mos XMCASCP_SINK sg13_hv_nmos 1 10 1 64.38 $ring_nref 1
mos XMSU_SENSE sg13_hv_nmos 1 10 1 76.38 $ring_nref 1
mos DUMMY_NREF_R sg13_hv_nmos 1 10 1 88.38 $ring_nref 1
mos XMKICK1 sg13_hv_nmos 1 10 1 100.38 $ring_nref 1
mos XMKICK2 sg13_hv_nmos 1 10 1 112.38 $ring_nref 1
mos XMCASCN sg13_hv_nmos 1 30 1 134.38 $ring_nref 1

# Wire the vref row
foreach {name drain} {XMN1 sense XMMASTER master XMMASTER_HALF half XMCASCP_SINK pcasc XMSU_SENSE kick} {
    gate $name ch2 vref
    source_drain $name ch3 $drain VSS
    bulk $name 1
}
foreach {name drain} {XMKICK1 pgate XMKICK2 pcasc} {
    gate $name ch2 kick
    source_drain $name ch3 $drain VSS
    bulk $name 1
}
gate XMCASCN ch2 ncasc
source_drain XMCASCN ch3 ncasc VSS
bulk XMCASCN 1

# Tie the vref row dummies
foreach name {DUMMY_NREF_L DUMMY_NREF_R} {short_to_ring $name}
bridge_row $ring_nref [ring_x DUMMY_NREF_L 1] [ring_x XMN1 -1]
bridge_row $ring_nref [ring_x XMSU_SENSE 1] [ring_x DUMMY_NREF_R -1]

# Place the cascodes, range switch and loop device above the vref row
puts "humlad_bias: core NMOS"
mos XMN1C sg13_hv_nmos 2 1 2 23.19 $ring_nup 0
mos XMMASTER_C sg13_hv_nmos 2 1 1 40.38 $ring_nup 0
mos XMSWITCH sg13_hv_nmos 2 0.5 1 46.75 $ring_nup 0
mos XMN2 sg13_hv_nmos 10 2 1 96.38 $ring_nup 0

# Wire them
gate XMN1C ch4 ncasc
source_drain XMN1C ch3 drive sense
gate XMMASTER_C ch4 ncasc
source_drain XMMASTER_C ch3 pbank master
gate XMSWITCH ch4 FAST
extend ch4 FAST 47.6
source_drain XMSWITCH ch3 master half
extend ch3 half 47.8
gate XMN2 ch4 drive
source_drain XMN2 ch3 pgate vref

# Tie their rings to VSS through the vref row's rings
foreach x {23.19 40.38 47.2 96.38} {bridge $x $ring_nref $ring_nup}

# Place the PMOS bank mirror and cascodes, dummies at both ends, then the core mirror
puts "humlad_bias: PMOS rows"
set pmos_legs {}
for {set k 0} {$k < 6} {incr k} {lappend pmos_legs [expr {23.19 + 10.38 * $k}]}

mos DUMMY_PBANK_L sg13_hv_pmos 4 4 1 3.0 $ring_pbank 1
mos DUMMY_PCASC_L sg13_hv_pmos 4 2 1 3.0 $ring_pcasc 0
mos XMPBANK sg13_hv_pmos 4 4 1 9.0 $ring_pbank 1
mos XMPBANK_C sg13_hv_pmos 4 2 1 9.0 $ring_pcasc 0
mos XMFEED sg13_hv_pmos 4 4 1 15.0 $ring_pbank 1
mos XMFEED_C sg13_hv_pmos 4 2 1 15.0 $ring_pcasc 0
for {set k 0} {$k < 6} {incr k} {
    mos XMPLEG$k sg13_hv_pmos 4 4 2 [lindex $pmos_legs $k] $ring_pbank 1
    mos XMPLEG${k}C sg13_hv_pmos 4 2 2 [lindex $pmos_legs $k] $ring_pcasc 0
}
mos DUMMY_PBANK_R sg13_hv_pmos 4 4 1 83.28 $ring_pbank 1
mos DUMMY_PCASC_R sg13_hv_pmos 4 2 1 83.28 $ring_pcasc 0
mos XMP1 sg13_hv_pmos 4 4 2 91.47 $ring_pbank 1
mos XMP1C sg13_hv_pmos 4 2 2 91.47 $ring_pcasc 0
mos XMP2 sg13_hv_pmos 4 4 2 101.85 $ring_pbank 1
mos XMP2C sg13_hv_pmos 4 2 2 101.85 $ring_pcasc 0
mos XMCASCN_SRC sg13_hv_pmos 4 4 1 110.04 $ring_pbank 1
mos XMCASCN_SRCC sg13_hv_pmos 4 2 1 110.04 $ring_pcasc 0
mos XMCASCP sg13_hv_pmos 2 8 1 118.04 $ring_pbank 1

# Wire the PMOS rows
# Every cascode sits in its own n-well, tied to its source.
foreach {main cascode source drain} {
    XMPBANK XMPBANK_C pbank_src pbank
    XMFEED XMFEED_C feed_src nbank
    XMPLEG0 XMPLEG0C psrc0 IBN0
    XMPLEG1 XMPLEG1C psrc1 IBN1
    XMPLEG2 XMPLEG2C psrc2 IBN2
    XMPLEG3 XMPLEG3C psrc3 IBN3
    XMPLEG4 XMPLEG4C psrc4 IBN4
    XMPLEG5 XMPLEG5C psrc5 IBN5
} {
    gate $main ch4 pbank
    source_drain $main ch5 $source VDD
    bulk $main 1
    gate $cascode ch6 pcasc
    source_drain $cascode ch5 $drain $source
    bulk $cascode 1
}
foreach {main cascode source drain} {
    XMP1 XMP1C core1 drive
    XMP2 XMP2C core2 pgate
    XMCASCN_SRC XMCASCN_SRCC ncasc_src ncasc
} {
    gate $main ch4 pgate
    source_drain $main ch5 $source VDD
    bulk $main 1
    gate $cascode ch6 pcasc
    source_drain $cascode ch5 $drain $source
    bulk $cascode 1
}
gate XMCASCP ch4 pcasc
source_drain XMCASCP ch5 pcasc VDD
bulk XMCASCP 1

# Tie the PMOS dummies to VDD through the bank rings
foreach name {DUMMY_PBANK_L DUMMY_PCASC_L DUMMY_PBANK_R DUMMY_PCASC_R} {short_to_ring $name}
bridge_row $ring_pbank [ring_x DUMMY_PBANK_L 1] [ring_x XMPBANK -1]
bridge_row $ring_pbank [ring_x XMPLEG5 1] [ring_x DUMMY_PBANK_R -1]
bridge 3.0 $ring_pbank $ring_pcasc
bridge 83.28 $ring_pbank $ring_pcasc

# Place the start-up pull-up
puts "humlad_bias: start-up"
mos XMSU_PULL sg13_hv_pmos 0.3 150 1 78.0 $ring_pull 1
# Wire it, gate on VSS
gate XMSU_PULL ch6 VSS
source_drain XMSU_PULL ch7 kick VDD
bulk XMSU_PULL 1
# Pad the narrow device's contacts up to the metal1 minimum area
foreach i {0 1} {
    set x [strip_x XMSU_PULL $i]
    set y [strip_y XMSU_PULL]
    vertical m1 $x $y [expr {$y + 0.35}]
}

# Place the reference resistor along the top
# The generator leaves a 0.13 um poly gap between the last segment and its end
# contact, so the gap is painted inside the generated cell before it is turned.
# Magic extracts the resistor body (pres) as a floating net of its own with
# about 138 fF to VSS, and it is left so because the kit's rppd model already
# puts that capacitance on both ends of the resistor.
puts "humlad_bias: resistor"
set x_res 55.0
set y_res 74.8
box values 0 0 0 0
magic::gencell sg13g2::rppd XR1 w 0.5 l 102 nx 15 snake 1 bar 0 guard 1
center XR1 0 0
select cell XR1
edit
box values 6.61 51.2 7.11 51.33
paint poly
select top cell
edit
select cell XR1
clockwise 90
center XR1 $x_res $y_res

# Wire the resistor ends, VSS end tied to its ring
stub ch7 vref [expr {$x_res - 51.44}] [expr {$y_res + 6.86}]
stub ch7 VSS [expr {$x_res + 51.44}] [expr {$y_res - 6.86}]
via via1 [expr {$x_res + 51.44}] [expr {$y_res - 7.67}]

# Place the start-up capacitor
puts "humlad_bias: capacitor"
set x_cap 117.0
set y_cap 75.0
box values 0 0 0 0
magic::gencell sg13g2::cap_cmim XCSU w 12 l 12
center XCSU $x_cap $y_cap

# Wire the bottom plate to kick
rect m5 [expr {$x_cap - 0.5}] 66.0 [expr {$x_cap + 0.5}] [expr {$y_cap - 6.2}]
via via4 $x_cap 66.6
vertical m4 $x_cap [track_y ch7 kick] 66.6
via via3 $x_cap [track_y ch7 kick]
extend ch7 kick $x_cap

# Wire the top plate to VDD through TopVia1 beside the capacitor
rect m6 [expr {$x_cap + 5.0}] [expr {$y_cap - 1.2}] [expr {$x_cap + 12.0}] [expr {$y_cap + 1.2}]
rect m5 [expr {$x_cap + 9.0}] [expr {$y_cap - 1.0}] [expr {$x_cap + 11.5}] [expr {$y_cap + 1.0}]
rect via5 [expr {$x_cap + 10.49}] [expr {$y_cap - 0.31}] [expr {$x_cap + 11.11}] [expr {$y_cap + 0.31}]
via via4 [expr {$x_cap + 9.5}] $y_cap
vertical m4 [expr {$x_cap + 9.5}] [track_y ch7 VDD] $y_cap
via via3 [expr {$x_cap + 9.5}] [track_y ch7 VDD]
extend ch7 VDD [expr {$x_cap + 9.5}]

# Place the compensation capacitor, plates and ring on VSS
puts "humlad_bias: compensation"
mos XMCOMP sg13_hv_nmos 20 20 1 140.0 88.59 1
gate XMCOMP ch7 drive
short_to_ring XMCOMP 0
via via1 131.0 [ring_y XMCOMP 1]
stub ch7 VSS 131.0 [ring_y XMCOMP 1]

# Run the trunks between channels
puts "humlad_bias: trunks"
trunk VSS 0.8 {ch1 ch3 ch6 ch7}
trunk pbank 7.0 {ch3 ch4 ch5}
trunk nbank 11.0 {ch0 ch1 ch5}
trunk vref 80.0 {ch2 ch3 ch7}
trunk kick 85.0 {ch2 ch3 ch7}
trunk drive 92.5 {ch3 ch4 ch5 ch7}
trunk pgate 100.5 {ch3 ch4 ch5}
trunk ncasc 107.5 {ch2 ch3 ch4 ch5}
trunk pcasc 115.0 {ch3 ch4 ch5 ch6}
trunk VDD 125.0 {ch5 ch7}

draw_tracks

# Merge the thick oxide of each row
# Each generated device carries its own ThickGateOx, and the gaps and slivers
# between neighbors break TGO.e and TGO.f, so every row gets one area.
set oxide {}
oxide_band [concat DUMMY_NBANK_L XMNBANK XMNLEG0 XMNLEG6 DUMMY_NBANK_R]
oxide_band [concat DUMMY_NCASC_L XMNBANK_C XMNLEG0C XMNLEG6C DUMMY_NCASC_R]
oxide_band {DUMMY_NREF_L XMN1 XMCASCN}
oxide_band {XMMASTER_C XMSWITCH}
oxide_band {DUMMY_PBANK_L XMPBANK XMCASCP}
oxide_band {DUMMY_PCASC_L XMPBANK_C XMCASCN_SRCC}
select top cell
property MASKHINTS_THKOX $oxide

# Label the ports
puts "humlad_bias: ports"
port_label VDD 20.0 [track_y ch5 VDD] metal3
port_label VSS 30.0 [track_y ch1 VSS] metal3
port_label FAST 46.75 [track_y ch4 FAST] metal3
for {set k 0} {$k < 7} {incr k} {
    port_label IBP$k [lindex $nmos_legs $k] [track_y ch1 IBP$k] metal3
}
for {set k 0} {$k < 6} {incr k} {
    port_label IBN$k [lindex $pmos_legs $k] [track_y ch5 IBN$k] metal3
}

# Write the GDS
select top cell
puts "humlad_bias: writing $cell.gds"
gds write $cell
quit -noprompt
