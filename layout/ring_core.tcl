# Ring core layout

# Stage row: NMOS tops at y = 0, PMOS bottoms at pmos_bottom, signal tracks between them
set pmos_bottom 6.3
set column_pitch 1.6
set first_column 1.2
set track_pitch 0.65
set first_track 0.9
set vss_rail {-3.0 -2.3}
set vr_rail [list [expr {$pmos_bottom + 5.3}] [expr {$pmos_bottom + 6.0}]]
set vdd_rail [list [expr {$pmos_bottom + 6.5}] [expr {$pmos_bottom + 7.3}]]

# Supply row: starving and copy devices with a dummy finger at each end
set supply_y [expr {$pmos_bottom + 10.4}]
set supply_u 22.6
set finger_pitch 2.38

# Capacitors
set node_cap_y -8.6
set decap_y -23.0
set decap_u {12.5 36.0}
set vr_drop 45.0
set vss_drop 40.5

# Stage order along the row: every ring node spans at most two stages
set stage_order {0 6 1 5 2 4 3}

# Drawing in u
# Ring A lies at x < 0 and ring B is its mirror image. Each ring is drawn in u, the distance from
# the axis, so one procedure draws both. Lengths are in um.
proc x_of {u} {
    return [expr {$::side * $u}]
}

proc paint_rect {layer u0 y0 u1 y1} {
    set xa [x_of $u0]
    set xb [x_of $u1]
    if {$xa > $xb} {lassign [list $xa $xb] xb xa}
    if {$y0 > $y1} {lassign [list $y0 $y1] y1 y0}
    box $xa $y0 $xb $y1
    paint $layer
}

proc place {def u y} {
    if {$::side < 0} {
        getcell $def h child 0 0 parent [x_of $u] $y
    } else {
        getcell $def child 0 0 parent [x_of $u] $y
    }
}

proc port_label {name layer u y} {
    set x [x_of $u]
    box $x $y $x $y
    label $name c $layer
    port make
}

# Vias with their metal enclosure
proc via {layer u0 y0 u1 y1} {
    set metals [dict get {
        via1 {metal1 0.05 metal2 0.05} via2 {metal2 0.05 metal3 0.05}
        via3 {metal3 0.05 metal4 0.05} via4 {metal4 0.05 metal5 0.05}
        via5 {metal5 0.05 metal6 0.35}
        nsc {nsd 0.08} psc {psd 0.08}} $layer]
    foreach {metal margin} $metals {
        paint_rect $metal [expr {min($u0, $u1) - $margin}] [expr {$y0 - $margin}] \
            [expr {max($u0, $u1) + $margin}] [expr {$y1 + $margin}]
    }
    paint_rect $layer $u0 $y0 $u1 $y1
}

proc stack {u y half layers} {
    foreach layer $layers {
        via $layer [expr {$u - $half}] [expr {$y - $half}] [expr {$u + $half}] [expr {$y + $half}]
    }
}

# Device cells
proc device {generator args} {
    box 0 0 0 0
    magic::gencell $generator scratch {*}$args
    set def [instance list celldef scratch]
    select cell scratch
    delete
    select clear
    return $def
}

proc track_y {track} {
    return [expr {$::first_track + $track * $::track_pitch}]
}

proc column_u {column} {
    return [expr {$::first_column + $column * $::column_pitch}]
}

# Inverter: PMOS over NMOS, drains joined on metal2, gate on metal1
proc inverter {column pdef pwidth ndef nwidth} {
    set u [column_u $column]
    set top [expr {$::pmos_bottom + 0.4}]
    place $pdef $u [expr {$::pmos_bottom + $pwidth / 2.0 - 0.095}]
    place $ndef $u [expr {-$nwidth / 2.0 + 0.095}]

    # gate on the source side, away from the drain line
    paint_rect metal1 [expr {$u - 0.215}] 0.115 [expr {$u + 0.55}] 0.325
    paint_rect metal1 [expr {$u - 0.215}] [expr {$::pmos_bottom - 0.325}] [expr {$u + 0.55}] [expr {$::pmos_bottom - 0.115}]
    paint_rect metal1 [expr {$u + 0.35}] 0.115 [expr {$u + 0.55}] [expr {$::pmos_bottom - 0.115}]

    # drain
    paint_rect metal2 [expr {$u - 0.355}] -0.4 [expr {$u - 0.155}] $top

    # sources to the rails
    paint_rect metal1 [expr {$u + 0.125}] [expr {$::pmos_bottom + $pwidth - 0.2}] \
        [expr {$u + 0.385}] [lindex $::vr_rail 1]
    paint_rect metal1 [expr {$u + 0.125}] [lindex $::vss_rail 0] \
        [expr {$u + 0.385}] [expr {-$nwidth + 0.2}]
}

# Gate to a track
proc gate_tap {column track} {
    set u [column_u $column]
    set y [track_y $track]
    stack [expr {$u + 0.55}] $y 0.2 {via1 via2}
    return [list [expr {$u + 0.3}] [expr {$u + 0.8}]]
}

# Drain to a track
proc drain_tap {column track} {
    set u [column_u $column]
    set y [track_y $track]
    via via2 [expr {$u - 0.355}] [expr {$y - 0.15}] [expr {$u - 0.155}] [expr {$y + 0.15}]
    return [list [expr {$u - 0.355}] [expr {$u - 0.155}]]
}

proc track {track spans} {
    set ends [concat {*}$spans]
    set y [track_y $track]
    paint_rect metal3 [tcl::mathfunc::min {*}$ends] [expr {$y - 0.15}] \
        [tcl::mathfunc::max {*}$ends] [expr {$y + 0.15}]
}

# One ring with its supply pair, buffers and capacitors
proc ring {name} {
    global devices
    set vr VR$name
    set tune TUNE$name
    set ynet Y$name

    # inverters: ring, complement buffer, true buffer
    for {set position 0} {$position < 7} {incr position} {
        set column [expr {3 * $position}]
        inverter $column [dict get $devices ring_p] 5.0 [dict get $devices ring_n] 2.0
        inverter [expr {$column + 1}] [dict get $devices buffer_p] 2.5 [dict get $devices buffer_n] 1.0
        inverter [expr {$column + 2}] [dict get $devices buffer_p] 2.5 [dict get $devices buffer_n] 1.0
    }

    # ring nodes: track k carries node k
    for {set node 0} {$node < 7} {incr node} {
        set position [lsearch $::stage_order $node]
        set driver [lsearch $::stage_order [expr {($node + 6) % 7}]]
        set column [expr {3 * $position}]
        set spans {}
        lappend spans [drain_tap [expr {3 * $driver}] $node]
        lappend spans [gate_tap $column $node]
        lappend spans [gate_tap [expr {$column + 1}] $node]
        track $node $spans

        # node capacitor under the buffer column, reached from its gate's via stack
        set u [column_u [expr {$column + 1}]]
        stack [expr {$u + 0.55}] [track_y $node] 0.2 via3
        paint_rect metal4 [expr {$u + 0.4}] -3.95 [expr {$u + 0.7}] [track_y $node]
        paint_rect metal5 [expr {$u - 0.85}] -6.05 [expr {$u + 0.85}] -3.6
        via via4 [expr {$u + 0.4}] -3.95 [expr {$u + 0.7}] -3.65
        via via5 [expr {$u - 0.85}] -6.0 [expr {$u + 0.85}] -4.3
        paint_rect metal6 [expr {$u - 1.225}] -7.6 [expr {$u + 1.225}] -3.95
        place [dict get $devices node_cap] $u $::node_cap_y
    }

    # buffers: complement output on track 7, true output labelled on its drain
    for {set node 0} {$node < 7} {incr node} {
        set column [expr {3 * [lsearch $::stage_order $node] + 1}]
        track 7 [list [drain_tap $column 7] [gate_tap [expr {$column + 1}] 7]]
        set u [column_u $column]
        port_label B${name}N$node metal2 [expr {$u - 0.255}] -0.2
        port_label B$name$node metal2 [expr {$u + $::column_pitch - 0.255}] -0.2
    }

    # rails and wells
    paint_rect metal1 -0.5 [lindex $::vss_rail 0] [expr {$::vss_drop + 0.7}] [lindex $::vss_rail 1]
    via psc -0.3 -2.95 [expr {$::vss_drop + 0.5}] -2.55
    paint_rect metal1 0.9 [lindex $::vr_rail 0] [expr {$::vr_drop + 0.4}] [lindex $::vr_rail 1]
    lassign $::vdd_rail low high
    paint_rect metal1 -0.5 $low 44.5 $high
    via nsc -0.3 [expr {$low + 0.1}] 44.0 [expr {$high - 0.1}]
    paint_rect nwell -0.5 [expr {$::pmos_bottom - 0.31}] 45.0 18.97

    # supply row: strips 0 to 18, drains on the even strips 2 to 16
    set yM $::supply_y
    place [dict get $devices supply] $::supply_u $yM
    set lanes [dict create VDD {1.2 2.1} $vr {-0.45 0.45} $ynet {-2.1 -1.2}]
    set drains {VR Y Y VR VR Y Y VR}
    for {set strip 0} {$strip <= 18} {incr strip} {
        set s [expr {$::supply_u + ($strip - 9) * $::finger_pitch}]
        if {$strip % 2 == 1 || $strip == 0 || $strip == 18} {
            set net VDD
            # down to the well-tap rail
            set tap [expr {[lindex $::vdd_rail 0] + 0.15}]
            paint_rect metal2 [expr {$s - 0.1}] $tap [expr {$s + 0.1}] [expr {$yM - 2.4}]
            via via1 [expr {$s - 0.15}] $tap [expr {$s + 0.15}] [expr {$tap + 0.4}]
        } else {
            set net [lindex $drains [expr {$strip / 2 - 1}]]
            if {$net eq "VR"} {set net $vr} else {set net $ynet}
        }
        lassign [dict get $lanes $net] low high
        via via2 [expr {$s - 0.1}] [expr {$yM + $low + 0.1}] [expr {$s + 0.1}] [expr {$yM + $high - 0.1}]
    }
    set outer [expr {$::supply_u + 9 * $::finger_pitch}]
    set inner_drain [expr {$::supply_u - 7 * $::finger_pitch}]
    set outer_drain [expr {$::supply_u + 7 * $::finger_pitch}]
    lassign [dict get $lanes VDD] low high
    paint_rect metal3 [expr {$::supply_u - $outer - 0.2}] [expr {$yM + $low}] [expr {$outer + 0.2}] [expr {$yM + $high}]
    lassign [dict get $lanes $ynet] low high
    paint_rect metal3 [expr {$inner_drain - 0.2}] [expr {$yM + $low}] [expr {$outer_drain + 0.2}] [expr {$yM + $high}]
    lassign [dict get $lanes $vr] low high
    paint_rect metal3 [expr {$inner_drain - 0.2}] [expr {$yM + $low}] [expr {$::vr_drop + 0.2}] [expr {$yM + $high}]
    if {$name eq "A"} {
        port_label VDD metal1 20.0 [expr {[lindex $::vdd_rail 0] + 0.05}]
    }
    port_label $ynet metal3 [expr {$::supply_u - 1.0}] [expr {$yM - 1.65}]
    port_label $vr metal3 [expr {$::supply_u - 1.0}] $yM

    # gates: active fingers 1 to 16 on the tuning bar, dummies 0 and 17 tied to VDD
    for {set finger 1} {$finger <= 16} {incr finger} {
        set g [expr {$::supply_u + ($finger - 8.5) * $::finger_pitch}]
        paint_rect metal1 [expr {$g - 0.5}] [expr {$yM + 2.52}] [expr {$g + 0.5}] [expr {$yM + 3.4}]
    }
    set first_gate [expr {$::supply_u - 7.5 * $::finger_pitch}]
    set last_gate [expr {$::supply_u + 7.5 * $::finger_pitch}]
    paint_rect metal1 [expr {$first_gate - 0.5}] [expr {$yM + 3.0}] [expr {$last_gate + 0.5}] [expr {$yM + 3.6}]
    port_label $tune metal1 $::supply_u [expr {$yM + 3.3}]
    foreach {strip finger} {0 0 18 17} {
        set s [expr {$::supply_u + ($strip - 9) * $::finger_pitch}]
        set g [expr {$::supply_u + ($finger - 8.5) * $::finger_pitch}]
        paint_rect metal1 [expr {$s - 0.15}] [expr {$yM + 2.2}] [expr {$s + 0.15}] [expr {$yM + 2.73}]
        paint_rect metal1 [expr {min($s - 0.15, $g - 0.94)}] [expr {$yM + 2.52}] \
            [expr {max($s + 0.15, $g + 0.94)}] [expr {$yM + 2.73}]
    }

    # ring supply down to the stage rail and the decoupling capacitors
    set u $::vr_drop
    set rail [expr {([lindex $::vr_rail 0] + [lindex $::vr_rail 1]) / 2.0}]
    paint_rect metal3 [expr {$u - 0.15}] $rail [expr {$u + 0.15}] [expr {$yM + 0.45}]
    stack $u $rail 0.2 {via1 via2 via3}
    paint_rect metal4 [expr {$u - 0.15}] -6.8 [expr {$u + 0.15}] $rail
    paint_rect metal5 [expr {$u - 0.85}] -9.1 [expr {$u + 0.85}] -6.6
    via via4 [expr {$u - 0.15}] -7.1 [expr {$u + 0.15}] -6.8
    via via5 [expr {$u - 0.85}] -9.0 [expr {$u + 0.85}] -7.3
    paint_rect metal6 [expr {$u - 1.2}] -12.5 [expr {$u + 1.2}] -7.3
    foreach centre $::decap_u {
        place [dict get $devices decap] $centre $::decap_y
    }
    paint_rect metal6 [expr {[lindex $::decap_u 0] + 10.8}] [expr {$::decap_y - 10.965}] \
        [expr {[lindex $::decap_u 1] - 10.8}] [expr {$::decap_y + 10.965}]

    # ground: capacitor bottom plates to the stage rail
    set u $::vss_drop
    stack $u [expr {([lindex $::vss_rail 0] + [lindex $::vss_rail 1]) / 2.0}] 0.3 {via1 via2 via3 via4}
    paint_rect metal5 [expr {$u - 0.5}] -11.6 [expr {$u + 0.5}] [lindex $::vss_rail 1]
    paint_rect metal5 0.5 -11.6 [expr {$u + 0.5}] -10.4
    if {$name eq "A"} {
        port_label VSS metal1 20.0 -2.35
    }
}

# Cell
cellname rename (UNNAMED) ring_core
set devices [dict create \
    ring_p [device sg13g2::sg13_lv_pmos w 5 l 0.13 nf 1 guard 0 topc 0 botc 1 viasrc 0 viadrn 100 viagate 0 doports 0] \
    ring_n [device sg13g2::sg13_lv_nmos w 2 l 0.13 nf 1 guard 0 topc 1 botc 0 viasrc 0 viadrn 100 viagate 0 doports 0] \
    buffer_p [device sg13g2::sg13_lv_pmos w 2.5 l 0.13 nf 1 guard 0 topc 0 botc 1 viasrc 0 viadrn 100 viagate 0 doports 0] \
    buffer_n [device sg13g2::sg13_lv_nmos w 1 l 0.13 nf 1 guard 0 topc 1 botc 0 viasrc 0 viadrn 100 viagate 0 doports 0] \
    supply [device sg13g2::sg13_lv_pmos w 5 l 2 nf 18 guard 0 topc 1 botc 0 viasrc 100 viadrn 100 viagate 0 doports 0] \
    node_cap [device sg13g2::cap_cmim w 2.85 l 2.85 doports 0] \
    decap [device sg13g2::cap_cmim w 22.33 l 22.33 doports 0]]

foreach {side name} {-1 A 1 B} {
    ring $name
}

# Write
select top cell
writeall force
gds write ring_core.gds
quit -noprompt
