# gmc_resonator layout

# Unit transistor sizes in um. w is the total width of all fingers, as in the
# nauta_ota schematic. The halves are mirrored, so each size holds for a pair:
# signal is INV1 and INV2, load is INV3 and INV6, cross is INV4 and INV5.
array set size {
    signal,n {w 1 l 0.5 nf 1}
    signal,p {w 6 l 1 nf 1}
    load,n   {w 1 l 1 nf 1}
    load,p   {w 3.6 l 1.2 nf 1}
    cross,n  {w 1 l 1 nf 1}
    cross,p  {w 3.6 l 1.2 nf 1}
}

# units of each transconductor group, and gm1 elements drawn as a copy of the
# unit with every width scaled
set ota_a_units 8
set ota_b_units 8
set gm1_units 4
set gm2_units 1
set gm1_scaled_units 1
set gm1_scale 0.45

# MIM units a side (square, side from 2 to 30 um)
set c1_side 2
set c1_units 1
set c2_side 7.05
set c2_units 2

# rail straps, channel buses, port lines, the centre lane and its node spines
set rail_width 1.0
set bus_width 0.3
set bus_pitch 1.6
set line_width 0.3
set lane_width 10.0
set spine_pitch 2.5

# painting helpers, then a build folder of its own
source [file join [file dirname [info script]] paint.tcl]
start_block gmc_resonator

# The offsets below are the kit generator's own geometry with gate contacts on
# one side only (ring centre, diffusion shift, pad place), read from its output
# for W from 1 to 12 um, L from 0.35 to 1 um and 1 to 3 fingers. Check them
# again after a kit update.

proc device {role type scale} {
    global size
    set geometry $size($role,$type)
    set l [dict get $geometry l]
    set nf [dict get $geometry nf]
    dict set geometry w [expr {[dict get $geometry w] * $scale}]
    set finger_width [expr {[dict get $geometry w] / double($nf)}]
    set pitch [expr {$l + 0.29}]
    dict set geometry finger_width $finger_width
    dict set geometry pitch $pitch
    dict set geometry half_width [expr {$nf * $pitch / 2.0 + 0.57}]
    if {$type eq "n"} {
        dict set geometry half_height [expr {$finger_width / 2.0 + 0.63}]
        dict set geometry diff_centre -0.155
        dict set geometry pad_low [expr {$finger_width / 2.0 + 0.005}]
        dict set geometry pad_high [expr {$finger_width / 2.0 + 0.235}]
    } else {
        dict set geometry half_height [expr {$finger_width / 2.0 + 0.655}]
        dict set geometry diff_centre 0.18
        dict set geometry pad_low [expr {-$finger_width / 2.0 - 0.255}]
        dict set geometry pad_high [expr {-$finger_width / 2.0 - 0.025}]
    }
    return $geometry
}

# Tap each drain at the end of its strip that faces the tracks, which keeps the
# metal2 run to the track short.
proc drain_tap_y {geometry type cy} {
    set mid [expr {$cy + [dict get $geometry diff_centre]}]
    set reach [expr {max(0.0, [dict get $geometry finger_width] / 2.0 - 0.17)}]
    if {$type eq "n"} { return [expr {$mid + $reach}] }
    return [expr {$mid - $reach}]
}

proc strip_x {geometry i} {
    return [expr {($i - [dict get $geometry nf] / 2.0) * [dict get $geometry pitch]}]
}

proc finger_x {geometry j} {
    return [expr {($j + 0.5 - [dict get $geometry nf] / 2.0) * [dict get $geometry pitch]}]
}

# size the columns of a half unit
set roles {signal load cross}
foreach role $roles {
    foreach type {n p} {
        set dev($role,$type) [device $role $type 1.0]
        set scaled_dev($role,$type) [device $role $type $gm1_scale]
    }
    set half_column($role) [expr {max([dict get $dev($role,n) half_width], [dict get $dev($role,p) half_width])}]
}

# Neighbouring devices share their guard ring only when both are the same size
# and fill their column. Rings of unequal devices keep 0.6 um apart, because
# their tap contacts would not line up (licon.2).
proc same_ring {left right type} {
    global dev half_column
    set a $dev($left,$type)
    set b $dev($right,$type)
    return [expr {abs([dict get $a half_width] - $half_column($left)) < 0.001
        && abs([dict get $b half_width] - $half_column($right)) < 0.001
        && abs([dict get $a half_width] - [dict get $b half_width]) < 0.001
        && abs([dict get $a half_height] - [dict get $b half_height]) < 0.001}]
}

proc joint {left right rows} {
    foreach type $rows {
        if {![same_ring $left $right $type]} { return 0.6 }
    }
    return 0.0
}

# The cross PMOS sit on a rail_aux well of their own at the centre of the unit,
# so their gate and drain runs stay short. The wells keep 1.27 um apart (nwell.2a).
set well_margin 0.265
set well_gap [expr {1.27 + 2 * $well_margin}]

# The rings at the cell edge meet those of the neighbour, which may be a scaled copy.
set edge_gap [expr {[joint signal signal {n p}] / 2.0}]
if {$gm1_scaled_units > 0} { set edge_gap 0.3 }
set x $edge_gap
set centre(signal) [expr {$x + $half_column(signal)}]
set x [expr {$x + 2 * $half_column(signal) + [joint signal load {n p}]}]
set centre(load) [expr {$x + $half_column(load)}]
set x [expr {$x + 2 * $half_column(load) + max([joint load cross {n p}], $well_gap)}]
set centre(cross) [expr {$x + $half_column(cross)}]
set x [expr {$x + 2 * $half_column(cross) + [joint cross cross {n p}] / 2.0}]
set unit_width [on_grid [expr {2 * $x}]]

# The scaled copy shares the frame of the unit, so the rows take the taller of the two.
proc max_bh {type roles} {
    global dev scaled_dev gm1_scaled_units
    set high 0
    foreach role $roles {
        set high [expr {max($high, [dict get $dev($role,$type) half_height])}]
        if {$gm1_scaled_units > 0} {
            set high [expr {max($high, [dict get $scaled_dev($role,$type) half_height])}]
        }
    }
    return $high
}

# stack the rows from the channel side
set vss_y [expr {$rail_width / 2.0}]
set nmos_ring_low [expr {$rail_width - 0.115}]
set nmos_ring_high [expr {$nmos_ring_low + 2 * [max_bh n $roles]}]
set in_y [expr {$nmos_ring_high + 0.6}]
set track_y(out_n) [expr {$in_y + 0.9}]
set track_y(out_p) [expr {$in_y + 1.8}]
set tune_well_low [expr {$track_y(out_p) + 0.5}]
set pmos_ring_low [expr {$tune_well_low + $well_margin}]
set tune_y [expr {$pmos_ring_low + 2 * [max_bh p $roles]}]
set aux_strap_y [expr {$tune_y + 0.4 + $rail_width / 2.0}]
set unit_height [on_grid [expr {$aux_strap_y + $rail_width / 2.0}]]

# NMOS rest on the vss strap, PMOS on the edge of their row next to the tracks
proc device_centre_y {role type} {
    global dev nmos_ring_low pmos_ring_low
    set half_height [dict get $dev($role,$type) half_height]
    if {$type eq "n"} { return [expr {$nmos_ring_low + $half_height}] }
    return [expr {$pmos_ring_low + $half_height}]
}

# Strip 0 is a source. It faces the cell edge in the signal and load columns
# and the axis in the cross columns, so the cross drains sit away from the other
# half and the cross gate taps near the axis, where the other output track ends.
set facing(signal) 1
set facing(load) 1
set facing(cross) -1

# Gate taps sit above the source strip 0 of the column, clear of every drain.
foreach role $roles {
    set source_reach($role) [expr {max(-[strip_x $dev($role,n) 0], -[strip_x $dev($role,p) 0])}]
}

# Reserve metal4 line positions on the p half, mirrored on the n half. The rows
# on either side of a channel take different positions.
set line_x(in,upright) [expr {$centre(signal) - $source_reach(signal)}]
set line_x(in,flipped) [expr {$line_x(in,upright) + 0.9}]
set line_x(out,upright) [expr {$centre(load) - 0.45}]
set line_x(out,flipped) [expr {$centre(load) + 0.45}]

# draw mirrored about the differential axis

proc mirror_x {side x} {
    global unit_width
    if {$side eq "p"} { return $x }
    return [expr {$unit_width - $x}]
}

proc half_rect {side layer x1 y1 x2 y2} {
    paint_rect $layer [mirror_x $side $x1] $y1 [mirror_x $side $x2] $y2
}

proc half_via {side kind x y} {
    $kind [mirror_x $side $x] $y
}

# draw the straps and wells of the unit and the dummy
proc draw_straps {} {
    global unit_width rail_width vss_y tune_y aux_strap_y tune_well_low pmos_ring_low
    global centre dev well_margin
    set inset 0.06
    horizontal m1 $vss_y 0 $unit_width $rail_width
    horizontal m2 $vss_y 0 $unit_width $rail_width
    horizontal via1 $vss_y $inset [expr {$unit_width - $inset}] [expr {$rail_width - 2 * $inset}]
    horizontal m1 $aux_strap_y 0 $unit_width $rail_width
    horizontal m2 $aux_strap_y 0 $unit_width $rail_width
    horizontal via1 $aux_strap_y $inset [expr {$unit_width - $inset}] [expr {$rail_width - 2 * $inset}]
    horizontal m3 $tune_y 0 $unit_width $rail_width
    set aux_left [expr {$centre(cross) - [dict get $dev(cross,p) half_width] - $well_margin}]
    set aux_high [expr {$pmos_ring_low + 2 * [dict get $dev(cross,p) half_height] + $well_margin}]
    set tune_high [expr {$tune_y + $well_margin}]
    foreach side {p n} {
        half_rect $side nwell 0 $tune_well_low [expr {$aux_left - 1.27}] $tune_high
    }
    paint_rect nwell $aux_left $tune_well_low [mirror_x n $aux_left] $aux_high
}

# tie a PMOS ring to its strap
proc tie_ring {side role} {
    global dev centre tune_y aux_strap_y
    set cx $centre($role)
    set ring [expr {[device_centre_y $role p] + [dict get $dev($role,p) half_height]}]
    if {$role eq "cross"} {
        half_rect $side m1 [expr {$cx - 0.15}] $ring [expr {$cx + 0.15}] $aux_strap_y
    } else {
        half_rect $side m1 [expr {$cx - 0.15}] $ring [expr {$cx + 0.15}] $tune_y
        half_via $side via1_at $cx $tune_y
        half_via $side via2_at $cx $tune_y
    }
}

# place one transistor from the kit generator, centred at (x, y)
proc place_device {name role type x y options} {
    global dev
    set geometry $dev($role,$type)
    set half_width [dict get $geometry half_width]
    set half_height [dict get $geometry half_height]
    box_um [expr {$x - $half_width}] [expr {$y - $half_height}] [expr {$x - $half_width}] [expr {$y - $half_height}]
    if {$type eq "n"} {
        set generator sky130::sky130_fd_pr__nfet_01v8_lvt
        set contacts {topc 1 botc 0}
    } else {
        set generator sky130::sky130_fd_pr__pfet_01v8_lvt
        set contacts {topc 0 botc 1}
    }
    magic::gencell $generator $name w [on_grid [dict get $geometry finger_width]] l [dict get $geometry l] \
        nf [dict get $geometry nf] m 1 guard 1 {*}$contacts viagl 0 viagr 0 {*}$options
}

# Wire the fingers of one device. Strip 0 is a source, and the gate pads face
# the gap between the NMOS and PMOS rows.
proc draw_fingers {side role type cy mode} {
    global dev centre facing
    set geometry $dev($role,$type)
    set nf [dict get $geometry nf]
    set half_height [dict get $geometry half_height]
    set finger_width [dict get $geometry finger_width]
    set l [dict get $geometry l]
    set cx $centre($role)
    set diff_low [expr {$cy + [dict get $geometry diff_centre] - $finger_width / 2.0}]
    set diff_high [expr {$cy + [dict get $geometry diff_centre] + $finger_width / 2.0}]
    set pad_low [expr {$cy + [dict get $geometry pad_low]}]
    set pad_high [expr {$cy + [dict get $geometry pad_high]}]
    if {$type eq "n"} {
        set ring [expr {$cy - $half_height}]
        set far_ring [expr {$cy + $half_height}]
    } else {
        set ring [expr {$cy + $half_height}]
        set far_ring [expr {$cy - $half_height}]
    }

    # join the gate pads
    set bar_left [expr {$cx + [finger_x $geometry 0] - $l / 2.0 + 0.02}]
    set bar_right [expr {$cx + [finger_x $geometry [expr {$nf - 1}]] + $l / 2.0 - 0.02}]
    half_rect $side m1 $bar_left $pad_low $bar_right $pad_high

    # tie sources to the ring on the rail side, drains to a via
    for {set i 0} {$i <= $nf} {incr i} {
        set sx [expr {$cx + $facing($role) * [strip_x $geometry $i]}]
        set drain [expr {$i % 2}]
        if {$drain && $mode eq "unit"} {
            half_via $side via1_at $sx [drain_tap_y $geometry $type $cy]
        } elseif {$type eq "n"} {
            half_rect $side m1 [expr {$sx - 0.115}] $ring [expr {$sx + 0.115}] $diff_low
        } else {
            half_rect $side m1 [expr {$sx - 0.115}] $diff_high [expr {$sx + 0.115}] $ring
        }
    }

    # Ring metal1 runs to the device edge, so abutted rings join instead of
    # leaving a 0.05 um slot. On the PMOS ring it is as tall as a via pad,
    # which would otherwise leave a notch next to a short source strip.
    set half_width [dict get $geometry half_width]
    if {$type eq "p"} {
        half_rect $side m1 [expr {$cx - $half_width}] [expr {$ring - 0.16}] [expr {$cx + $half_width}] [expr {$ring + 0.16}]
    }
    if {$mode eq "dummy"} {
        half_rect $side m1 [expr {$cx - $half_width}] [expr {$far_ring - 0.115}] [expr {$cx + $half_width}] [expr {$far_ring + 0.115}]
    }

    # tie the dummy gate to the far ring
    if {$mode eq "dummy"} {
        if {$type eq "n"} {
            half_rect $side m1 $bar_left $pad_low $bar_right [expr {$far_ring + 0.115}]
        } else {
            half_rect $side m1 $bar_left [expr {$far_ring - 0.115}] $bar_right $pad_high
        }
    }
    return [list $pad_low $pad_high]
}

# wire one inverter column of a unit half
proc draw_inverter {side role} {
    global dev centre track_y in_y tune_y line_x source_reach facing size
    set own [expr {$side eq "p" ? "out_p" : "out_n"}]
    set other [expr {$side eq "p" ? "out_n" : "out_p"}]
    set cx $centre($role)

    set ny [device_centre_y $role n]
    set py [device_centre_y $role p]
    lassign [draw_fingers $side $role n $ny unit] npad_low npad_high
    lassign [draw_fingers $side $role p $py unit] ppad_low ppad_high

    # Join the NMOS and PMOS gates off centre toward the source, away from the drain.
    set shortest [expr {min([dict get $size($role,n) l], [dict get $size($role,p) l])}]
    set join_x [expr {$cx - $facing($role) * max(0.0, $shortest / 2.0 - 0.17)}]
    half_rect $side m1 [expr {$join_x - 0.15}] $npad_low [expr {$join_x + 0.15}] $ppad_high

    # tap the gate above source strip 0
    switch $role {
        signal { set gate_y $in_y }
        load { set gate_y $track_y($own) }
        cross { set gate_y $track_y($other) }
    }
    set tap_x [expr {$cx - $facing($role) * $source_reach($role)}]
    half_rect $side m1 $tap_x [expr {$gate_y - 0.16}] $join_x [expr {$gate_y + 0.16}]
    half_via $side via1_at $tap_x $gate_y
    half_via $side via2_at $tap_x $gate_y
    if {$role eq "signal"} {
        half_rect $side m3 [expr {$tap_x - 0.25}] [expr {$gate_y - 0.25}] \
            [expr {$line_x(in,flipped) + 0.25}] [expr {$gate_y + 0.25}]
    }

    # run the drains to the own output track
    set drains {}
    foreach type {n p} cy [list $ny $py] {
        set geometry $dev($role,$type)
        set mid [drain_tap_y $geometry $type $cy]
        for {set i 1} {$i <= [dict get $geometry nf]} {incr i 2} {
            set sx [expr {$cx + $facing($role) * [strip_x $geometry $i]}]
            half_rect $side m2 [expr {$sx - 0.16}] $mid [expr {$sx + 0.16}] $track_y($own)
            lappend drains $sx
        }
    }

    # Join the drains on metal2 under the track. NMOS and PMOS strips of unequal
    # pitch can fall too close for two via2 cuts, so such a via is left out.
    set drains [lsort -real $drains]
    half_rect $side m2 [expr {[lindex $drains 0] - 0.2}] [expr {$track_y($own) - 0.2}] \
        [expr {[lindex $drains end] + 0.2}] [expr {$track_y($own) + 0.2}]
    set last -1e9
    foreach sx $drains {
        if {$sx - $last < 0.5} continue
        half_via $side via2_at $sx $track_y($own)
        set last $sx
    }

    tie_ring $side $role
}

# name the devices as in the schematic
set inverter(p,signal) 1
set inverter(p,load) 3
set inverter(p,cross) 5
set inverter(n,signal) 2
set inverter(n,load) 6
set inverter(n,cross) 4

proc place_half {side mode} {
    global centre roles inverter tune_y
    foreach role $roles {
        set number $inverter($side,$role)
        set x [mirror_x $side $centre($role)]
        if {$mode eq "unit"} {
            set nring {viagb 100 viagt 0}
            set pring {viagb 0 viagt 100}
            set prefix ""
        } else {
            set nring {viagb 100 viagt 100}
            set pring {viagb 100 viagt 100}
            set prefix "d"
        }
        place_device ${prefix}mn$number $role n $x [device_centre_y $role n] $nring
        place_device ${prefix}mp$number $role p $x [device_centre_y $role p] $pring
    }
}

# draw a unit cell
proc draw_unit {cell} {
    global roles dev centre source_reach track_y unit_width unit_height
    load $cell -force
    draw_straps
    foreach side {p n} {
        place_half $side unit
        foreach role $roles { draw_inverter $side $role }
    }

    # Run each output track from its own drains only as far as the cross gate
    # of the other half, so the two tracks overlap next to the axis alone.
    set track_start [expr {$centre(signal) + min([strip_x $dev(signal,n) 1], [strip_x $dev(signal,p) 1]) - 0.25}]
    set track_end [expr {$unit_width - $centre(cross) - $source_reach(cross) + 0.25}]
    foreach side {p n} port {out_p out_n} {
        half_rect $side m3 $track_start [expr {$track_y($port) - 0.25}] $track_end [expr {$track_y($port) + 0.25}]
    }
    property FIXED_BBOX "0 0 [expr {round($unit_width * 200)}] [expr {round($unit_height * 200)}]"
}

# draw the unit cell and its scaled copy
puts "layout: unit cell [on_grid $unit_width] x [on_grid $unit_height] um"
draw_unit nauta_ota
if {$gm1_scaled_units > 0} {
    array set full_dev [array get dev]
    array set dev [array get scaled_dev]
    draw_unit nauta_ota_scaled
    array set dev [array get full_dev]
}

# Draw the dummy cell. Every PMOS terminal is on its own rail and every NMOS
# terminal on vss, so LVS drops the devices and they draw no current.
load nauta_dummy -force
draw_straps
foreach side {p n} {
    place_half $side dummy
    foreach role $roles {
        set ny [device_centre_y $role n]
        set py [device_centre_y $role p]
        draw_fingers $side $role n $ny dummy
        draw_fingers $side $role p $py dummy
        tie_ring $side $role
    }
}
property FIXED_BBOX "0 0 [expr {round($unit_width * 200)}] [expr {round($unit_height * 200)}]"

# Stack four rows, two on each channel. Rows 0 and 2 stand upright on their
# channel, rows 1 and 3 are flipped onto it, so each channel serves two rows.
# Channel 0 is the upper one.
proc share {total parts} {
    set counts {}
    for {set part 0} {$part < $parts} {incr part} {
        lappend counts [expr {$total / $parts + ($part < $total % $parts ? 1 : 0)}]
    }
    return $counts
}

proc interleave {a b pattern} {
    set sequence {}
    set index 0
    while {$a + $b > 0} {
        set group [lindex $pattern [expr {$index % 4}]]
        if {$group eq "a" && $a == 0} { set group b }
        if {$group eq "b" && $b == 0} { set group a }
        lappend sequence $group
        if {$group eq "a"} { incr a -1 } else { incr b -1 }
        incr index
    }
    return $sequence
}

# gm1 at the centre of channel 0, which alone carries the inputs, gm2 at the centre of channel 1
set centre_group(0) [concat [lrepeat $gm1_units gm1] [lrepeat $gm1_scaled_units gm1s]]
set centre_group(1) [lrepeat $gm2_units gm2]
foreach channel {0 1} {
    set first [lindex [share [llength $centre_group($channel)] 2] 0]
    set centre_units([expr {2 * $channel}]) [lrange $centre_group($channel) 0 [expr {$first - 1}]]
    set centre_units([expr {2 * $channel + 1}]) [lrange $centre_group($channel) $first end]
}

# take the narrowest rows that hold every unit
set ab_units [expr {$ota_a_units + $ota_b_units}]
set half_slots 1
while 1 {
    set room 0
    set fits 1
    for {set r 0} {$r < 4} {incr r} {
        set room [expr {$room + 2 * ((2 * $half_slots - [llength $centre_units($r)]) / 2)}]
        if {[llength $centre_units($r)] > 2 * $half_slots} { set fits 0 }
    }
    if {$fits && $room >= $ab_units} break
    incr half_slots
}

# Spread OTA_a and OTA_b over the rows in pairs, so that every row holds an
# even count and its a and b units balance about the lane.
for {set r 0} {$r < 4} {incr r} { set row_units($r) 0 }
for {set pair 0} {$pair < $ab_units / 2} {incr pair} {
    set best -1
    for {set r 0} {$r < 4} {incr r} {
        if {$row_units($r) + [llength $centre_units($r)] + 2 > 2 * $half_slots} continue
        if {$best < 0 || $row_units($r) < $row_units($best)} { set best $r }
    }
    incr row_units($best) 2
}
set a_counts {}
set b_counts {}
set carry 0.0
set a_left $ota_a_units
for {set r 0} {$r < 4} {incr r} {
    set exact [expr {$row_units($r) * double($ota_a_units) / max(1, $ab_units) + $carry}]
    set a [expr {$r == 3 ? $a_left : min($row_units($r), max(0, int(round($exact))))}]
    set carry [expr {$exact - $a}]
    incr a_left -$a
    lappend a_counts $a
    lappend b_counts [expr {$row_units($r) - $a}]
}

# Fill each row from the lane outwards: the centre units, then padding
# dummies, then OTA_a and OTA_b as ABBA (BAAB in the flipped rows).
set inner_order {}
for {set k 0} {$k < $half_slots} {incr k} {
    lappend inner_order [expr {$half_slots - 1 - $k}] [expr {$half_slots + $k}]
}
for {set r 0} {$r < 4} {incr r} {
    set cells [lrepeat [expr {2 * $half_slots}] {}]
    set free $inner_order
    foreach unit $centre_units($r) {
        lset cells [lindex $free 0] $unit
        set free [lrange $free 1 end]
    }
    set pattern [expr {$r % 2 ? {b a a b} : {a b b a}}]
    set sequence [interleave [lindex $a_counts $r] [lindex $b_counts $r] $pattern]
    set pads [expr {[llength $free] - [llength $sequence]}]
    foreach position [lrange $free 0 [expr {$pads - 1}]] { lset cells $position dummy }
    foreach position [lsort -integer [lrange $free $pads end]] group $sequence {
        lset cells $position $group
    }
    set row($r) [concat [list dummy] $cells [list dummy]]
    puts "layout: row $r $row($r)"
}
set slots [expr {2 * $half_slots + 2}]

# The node spines pass between the two halves of every row in a lane of their own.
proc slot_x {slot} {
    global unit_width lane_width half_slots
    set x [expr {$slot * $unit_width}]
    if {$slot > $half_slots} { set x [expr {$x + $lane_width}] }
    return $x
}
set row_width [expr {$slots * $unit_width + $lane_width}]
set axis_x [expr {$row_width / 2.0}]
set lane_left [expr {($half_slots + 1) * $unit_width}]
set lane_right [expr {$lane_left + $lane_width}]

proc mirror_block {side x} {
    global axis_x
    if {$side eq "p"} { return $x }
    return [expr {2 * $axis_x - $x}]
}

# Order the buses so that each p net sits as far from its n net as from the
# rows. The inputs, which run under gm1 alone, keep the two node 1 buses apart.
set channel_nets {node2_p out_p in_p in_n out_n node2_n}
set channel_margin 1.2
set channel_height [expr {([llength $channel_nets] - 1) * $bus_pitch + 2 * $channel_margin}]
set channel_low(0) [expr {$channel_height + 2 * $unit_height}]
set channel_low(1) 0
foreach channel {0 1} {
    set index 0
    foreach net $channel_nets {
        set bus_y($channel,$net) [expr {$channel_low($channel) + $channel_height - $channel_margin - $index * $bus_pitch}]
        incr index
    }
}

# convert unit y to top cell y
proc row_y {r y} {
    global channel_height channel_low
    set channel [expr {$r / 2}]
    if {$r % 2 == 0} { return [expr {$channel_low($channel) + $channel_height + $y}] }
    return [expr {$channel_low($channel) - $y}]
}

# map unit ports to buses for each group
array set port_bus {
    a,in_p out_p    a,in_n out_n    a,out_p node2_p    a,out_n node2_n
    b,in_p node2_n  b,in_n node2_p  b,out_p out_p      b,out_n out_n
    gm1,in_p in_p   gm1,in_n in_n   gm1,out_p out_p    gm1,out_n out_n
    gm1s,in_p in_p  gm1s,in_n in_n  gm1s,out_p out_p   gm1s,out_n out_n
    gm2,in_p out_p  gm2,in_n out_n  gm2,out_p out_p    gm2,out_n out_n
}
array set group_name {a ota_a b ota_b gm1 gm1_ gm1s gm1s_ gm2 gm2_ dummy dummy}
array set group_cell {a nauta_ota b nauta_ota gm1 nauta_ota gm1s nauta_ota_scaled gm2 nauta_ota dummy nauta_dummy}

# place the units
load gmc_resonator -force
foreach group [array names group_name] { set count($group) 0 }
for {set r 0} {$r < 4} {incr r} {
    for {set slot 0} {$slot < $slots} {incr slot} {
        set group [lindex $row($r) $slot]
        set x [slot_x $slot]
        if {$r % 2 == 0} {
            box_um $x [row_y $r 0] $x [row_y $r 0]
            getcell $group_cell($group)
        } else {
            box_um $x [row_y $r $unit_height] $x [row_y $r $unit_height]
            getcell $group_cell($group) v
        }
        incr count($group)
        identify x$group_name($group)$count($group)
    }
}

# carry the row straps across the lane
for {set r 0} {$r < 4} {incr r} {
    foreach y [list $vss_y $aux_strap_y] {
        horizontal m1 [row_y $r $y] $lane_left $lane_right $rail_width
        horizontal m2 [row_y $r $y] $lane_left $lane_right $rail_width
    }
    horizontal m3 [row_y $r $tune_y] $lane_left $lane_right $rail_width
}

# extend the straps at both ends to metal4 rail verticals, vss outermost
set end_offset(rail_aux) 1.5
set end_offset(rail_tune) 3.0
set end_offset(vss) 4.5
set rail_layer(vss) m2
set rail_layer(rail_tune) m3
set rail_layer(rail_aux) m2
set rail_y(vss) $vss_y
set rail_y(rail_tune) $tune_y
set rail_y(rail_aux) $aux_strap_y
foreach end {left right} {
    foreach rail {vss rail_tune rail_aux} {
        if {$end eq "left"} {
            set x [expr {-$end_offset($rail)}]
            set edge 0
        } else {
            set x [expr {$row_width + $end_offset($rail)}]
            set edge $row_width
        }
        set reach [expr {$x + ($end eq "left" ? -0.5 : 0.5)}]
        set last_via -1e9
        for {set r 0} {$r < 4} {incr r} {
            set y [row_y $r $rail_y($rail)]
            horizontal $rail_layer($rail) $y $edge $reach $rail_width
            # The rail_aux stack sits on the outer half of its strap, clear of the rail_tune strap.
            # Rows 1 and 2 share that strap and get one stack.
            set via_y [row_y $r [expr {$rail_y($rail) + ($rail eq "rail_aux" ? 0.3 : 0.0)}]]
            if {abs($via_y - $last_via) < 1.0} continue
            if {$rail_layer($rail) eq "m2"} { via2_at $x $via_y }
            via3_at $x $via_y
            set last_via $via_y
        }
        set rail_x($end,$rail) $x
    }
}

# Place the MIM units beside the array, p side on the left and n side mirrored
# on the right. C1 stacks up from node 1 in channel 0, C2 down from node 2 in
# channel 1, so each top plate reaches its bus in a few microns. The plates keep
# 1.34 um from unrelated metal3 (capm.11), the buses included.
set mim_gap 1.5
set mim_row_gap 1.4
set mim_clearance 1.75
foreach cap {c1 c2} side_um [list $c1_side $c2_side] {
    box_um 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 scratch_$cap w $side_um l $side_um
    select cell scratch_$cap
    set mim_def($cap) [cellname list self]
    delete
}
set node(c1) out_p
set node(c2) node2_p
set node_channel(c1) 0
set node_channel(c2) 1
set mim_low [row_y 3 $unit_height]
set mim_high [row_y 0 $unit_height]
foreach cap {c1 c2} side_um [list $c1_side $c2_side] units [list $c1_units $c2_units] {
    set half [expr {$side_um / 2.0}]
    set origin_x [expr {$rail_x(left,vss) - 0.5 - $mim_gap - $half - 0.91}]
    set line($cap) [expr {$origin_x + $half - 1.425}]
    set direction [expr {$cap eq "c1" ? 1 : -1}]
    set channel $node_channel($cap)
    set partner [string map {_p _n} $node($cap)]
    set reference [expr {$direction * max($direction * $bus_y($channel,$node($cap)), $direction * $bus_y($channel,$partner))}]
    set start [expr {$reference + $direction * ($half + $mim_clearance)}]
    set previous_plate {}
    for {set unit 0} {$unit < $units} {incr unit} {
        set origin_y [expr {$start + $direction * $unit * ($side_um + 0.4 + $mim_row_gap)}]
        foreach side {p n} {
            if {$side eq "p"} {
                box_um [expr {$origin_x - $half - 0.93}] [expr {$origin_y - $half - 0.2}] \
                    [expr {$origin_x - $half - 0.93}] [expr {$origin_y - $half - 0.2}]
                getcell $mim_def($cap)
            } else {
                set mirrored_x [mirror_block n $origin_x]
                box_um [expr {$mirrored_x - $half + 0.53}] [expr {$origin_y - $half - 0.2}] \
                    [expr {$mirrored_x - $half + 0.53}] [expr {$origin_y - $half - 0.2}]
                getcell $mim_def($cap) h
            }
            identify x${cap}${side}[expr {$unit + 1}]

            # tie the bottom plate to the vss vertical
            horizontal m4 $origin_y [mirror_block $side [expr {$origin_x + $half + 0.6}]] \
                [mirror_block $side $rail_x(left,vss)] 1.0
        }

        # run the top plate line to the bus from the first unit, to the unit before from the others
        set near_plate [expr {$origin_y - $direction * ($half - 0.195 - 0.5)}]
        foreach side {p n} net [list $node($cap) $partner] {
            if {$previous_plate eq ""} {
                set reach $bus_y($channel,$net)
            } else {
                set reach $previous_plate
            }
            vertical m4 [mirror_block $side $line($cap)] $reach $near_plate $line_width
        }
        set previous_plate [expr {$origin_y + $direction * ($half - 0.195 - 0.5)}]
        set mim_low [expr {min($mim_low, $origin_y - $half - 0.2)}]
        set mim_high [expr {max($mim_high, $origin_y + $half + 0.2)}]
    }
}

# rail verticals over the rows, vss also over the MIM units
foreach end {left right} {
    foreach rail {vss rail_tune rail_aux} {
        if {$rail eq "vss"} {
            vertical m4 $rail_x($end,$rail) [expr {$mim_low - 0.5}] [expr {$mim_high + 0.5}] 1.0
        } else {
            set reach [expr {$rail_y($rail) + $rail_width / 2.0}]
            vertical m4 $rail_x($end,$rail) [row_y 3 $reach] [row_y 0 $reach] 1.0
        }
    }
}

# draw the node buses, the p bus of each MIM node out to the left, the n bus to the right
set live_left $unit_width
set live_right [expr {$row_width - $unit_width}]
foreach channel {0 1} {
    foreach net {out_p out_n node2_p node2_n} {
        set left($net) $live_left
        set right($net) $live_right
    }
    foreach cap {c1 c2} {
        if {$node_channel($cap) != $channel} continue
        set net $node($cap)
        set partner [string map {_p _n} $net]
        set left($net) [expr {$line($cap) - 0.25}]
        set right($partner) [mirror_block n $left($net)]
    }
    foreach net {out_p out_n node2_p node2_n} {
        horizontal m3 $bus_y($channel,$net) $left($net) $right($net) $bus_width
    }
}

# draw the input buses under gm1
set gm1_x {}
foreach r {0 1} {
    for {set slot 0} {$slot < $slots} {incr slot} {
        if {[string match gm1* [lindex $row($r) $slot]]} { lappend gm1_x [slot_x $slot] }
    }
}
set in_left [tcl::mathfunc::min {*}$gm1_x]
set in_right [expr {[tcl::mathfunc::max {*}$gm1_x] + $unit_width}]
foreach net {in_p in_n} {
    horizontal m3 $bus_y(0,$net) $in_left $in_right $bus_width
}

# drop a metal4 line from every unit port to its bus
for {set r 0} {$r < 4} {incr r} {
    set which [expr {$r % 2 ? "flipped" : "upright"}]
    set channel [expr {$r / 2}]
    for {set slot 0} {$slot < $slots} {incr slot} {
        set group [lindex $row($r) $slot]
        if {$group eq "dummy"} continue
        set slot_left [slot_x $slot]
        foreach port {in_p in_n out_p out_n} {
            set side [string index $port end]
            set kind [expr {[string match in* $port] ? "in" : "out"}]
            set x [expr {$slot_left + [mirror_x $side $line_x($kind,$which)]}]
            set tap_y [row_y $r [expr {$kind eq "in" ? $in_y : $track_y($port)}]]
            set target $bus_y($channel,$port_bus($group,$port))
            vertical m4 $x $tap_y $target $line_width
            via3_at $x $tap_y
            via3_at $x $target
        }
    }
}

# join the two channels through spines in the lane, p on the left of the axis
foreach net {out_p node2_p node2_n out_n} offset {-1.5 -0.5 0.5 1.5} {
    set x [expr {$axis_x + $offset * $spine_pitch}]
    vertical m4 $x $bus_y(1,$net) $bus_y(0,$net) $line_width
    via3_at $x $bus_y(0,$net)
    via3_at $x $bus_y(1,$net)
}

# join the other MIM top plates to their buses
via3_at [mirror_block n $line(c1)] $bus_y(0,out_n)
via3_at $line(c2) $bus_y(1,node2_p)
via3_at [mirror_block n $line(c2)] $bus_y(1,node2_n)

# join the C1 top plates of the p side to node 1 (out_p)
via3_at $line(c1) $bus_y(0,out_p)

# label the ports and the inner nodes
set port_index 1
foreach port {in_p in_n out_p out_n rail_tune rail_aux vss} {
    switch -glob $port {
        in_* { label_at $port [expr {$in_left + 0.15}] $bus_y(0,$port) metal3 }
        out_* { label_at $port [expr {$live_left + 0.15}] $bus_y(0,$port) metal3 }
        default { label_at $port $rail_x(left,$port) [row_y 1 $unit_height] metal4 }
    }
    port make $port_index
    incr port_index
}
label_at node2_p [expr {$live_left + 0.15}] $bus_y(0,node2_p) metal3
label_at node2_n [expr {$live_left + 0.15}] $bus_y(0,node2_n) metal3

# write the layout
finish_block gmc_resonator
quit -noprompt
