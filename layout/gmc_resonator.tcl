# gmc_resonator layout

# Unit transistor sizes in um. w is the total width of all fingers, as in the
# nauta_ota schematic. The halves are mirrored, so each size holds for a pair:
# signal is INV1 and INV2, load is INV3 and INV6, cross is INV4 and INV5.
array set size {
    signal,n {w 2 l 1 nf 1}
    signal,p {w 6 l 1 nf 1}
    load,n   {w 1 l 1 nf 1}
    load,p   {w 3 l 1 nf 1}
    cross,n  {w 1 l 1 nf 1}
    cross,p  {w 3 l 1 nf 1}
}

# units of each transconductor group
set ota_a_units 8
set ota_b_units 8
set gm1_units 4
set gm2_units 1

# MIM units a side (square, side from 2 to 30 um)
set c1_side 8
set c1_units 1
set c2_side 12
set c2_units 2

# rail straps, channel buses, port lines
set rail_width 1.0
set bus_width 0.6
set bus_pitch 1.1
set line_width 0.4

# Work in the build folder and start from an empty one, because gencell reuses
# a device cell of the same name that a stale .mag on disk supplies, even an empty one.
file mkdir build/layout
cd build/layout
foreach stale [glob -nocomplain *.mag] { file delete $stale }
units internal
snap internal
drc off

# grid and painting helpers

proc on_grid {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc box_um {x1 y1 x2 y2} {
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    box [on_grid $x1]um [on_grid $y1]um [on_grid $x2]um [on_grid $y2]um
}

proc paint_rect {layer x1 y1 x2 y2} {
    box_um $x1 $y1 $x2 $y2
    paint $layer
}

proc paint_square {layer x y side} {
    set half [expr {$side / 2.0}]
    paint_rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Vias as Magic contacts with square pads. The metal3 pad of a lone stack is
# 0.5 um so that it meets the minimum metal3 area.
proc via1_at {x y} {
    paint_square m1 $x $y 0.32
    paint_square m2 $x $y 0.32
    paint_square via1 $x $y 0.26
}

proc via2_at {x y} {
    paint_square m2 $x $y 0.40
    paint_square m3 $x $y 0.50
    paint_square via2 $x $y 0.28
}

proc via3_at {x y} {
    paint_square m3 $x $y 0.50
    paint_square m4 $x $y 0.40
    paint_square via3 $x $y 0.32
}

proc vertical {layer x y1 y2 width} {
    set half [expr {$width / 2.0}]
    paint_rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

proc horizontal {layer y x1 x2 width} {
    set half [expr {$width / 2.0}]
    paint_rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

# The offsets below are the kit generator's own geometry with gate contacts on
# one side only (ring centre, diffusion shift, pad place), read from its output
# for W from 1 to 12 um, L from 0.35 to 1 um and 1 to 3 fingers. Check them
# again after a kit update.

proc device {role type} {
    global size
    set geometry $size($role,$type)
    set l [dict get $geometry l]
    set nf [dict get $geometry nf]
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

proc strip_x {geometry i} {
    return [expr {($i - [dict get $geometry nf] / 2.0) * [dict get $geometry pitch]}]
}

proc finger_x {geometry j} {
    return [expr {($j + 0.5 - [dict get $geometry nf] / 2.0) * [dict get $geometry pitch]}]
}

# size the columns of a half unit
set roles {signal load cross}
foreach role $roles {
    foreach type {n p} { set dev($role,$type) [device $role $type] }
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

set edge_gap [expr {[joint signal signal {n p}] / 2.0}]
set x $edge_gap
set centre(signal) [expr {$x + $half_column(signal)}]
set x [expr {$x + 2 * $half_column(signal) + [joint signal load {n p}]}]
set centre(load) [expr {$x + $half_column(load)}]
set x [expr {$x + 2 * $half_column(load) + [joint load cross {n}]}]
set centre(cross) [expr {$x + $half_column(cross)}]
set x [expr {$x + 2 * $half_column(cross) + [joint cross cross {n p}] / 2.0}]
set unit_width [on_grid [expr {2 * $x}]]

proc max_bh {type roles} {
    global dev
    set high 0
    foreach role $roles { set high [expr {max($high, [dict get $dev($role,$type) half_height])}] }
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
set tune_y [expr {$tune_well_low + 0.265 + 2 * [max_bh p {signal load}]}]
set aux_well_low [expr {$tune_y + 0.265 + 1.27}]
set aux_ring_low [expr {$aux_well_low + 0.265}]
set aux_y [expr {$aux_ring_low + 2 * [dict get $dev(cross,p) half_height]}]

# The rail_aux strap grows outwards from the inner edge of the ring metal,
# because a strap centred on the ring would reach the source and drain strips.
set aux_strap_y [expr {$aux_y - 0.115 + $rail_width / 2.0}]
set unit_height [on_grid [expr {$aux_y - 0.115 + $rail_width}]]

proc device_centre_y {role type} {
    global dev nmos_ring_low tune_y aux_ring_low
    set half_height [dict get $dev($role,$type) half_height]
    if {$type eq "n"} { return [expr {$nmos_ring_low + $half_height}] }
    if {$role eq "cross"} { return [expr {$aux_ring_low + $half_height}] }
    return [expr {$tune_y - $half_height}]
}

# Gate taps sit above the outermost source strip of the column, clear of every drain.
foreach role $roles {
    set source_reach($role) [expr {max(-[strip_x $dev($role,n) 0], -[strip_x $dev($role,p) 0])}]
}

# reserve metal4 line positions on the p half, mirrored on the n half
set line_x(in,top) [expr {$centre(signal) - $source_reach(signal)}]
set line_x(in,bottom) [expr {$line_x(in,top) + 0.9}]
set line_x(out,top) [expr {$centre(load) - 0.45}]
set line_x(out,bottom) [expr {$centre(load) + 0.45}]
set line_x(c1) [expr {$centre(cross) - 0.45}]
set line_x(c2) [expr {$centre(cross) + 0.45}]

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
    global unit_width rail_width vss_y tune_y aux_y aux_strap_y tune_well_low aux_well_low
    set inset 0.06
    horizontal m1 $vss_y 0 $unit_width $rail_width
    horizontal m2 $vss_y 0 $unit_width $rail_width
    horizontal via1 $vss_y $inset [expr {$unit_width - $inset}] [expr {$rail_width - 2 * $inset}]
    horizontal m1 $aux_strap_y 0 $unit_width $rail_width
    horizontal m2 $aux_strap_y 0 $unit_width $rail_width
    horizontal via1 $aux_strap_y $inset [expr {$unit_width - $inset}] [expr {$rail_width - 2 * $inset}]
    horizontal m3 $tune_y 0 $unit_width $rail_width
    paint_rect nwell 0 $tune_well_low $unit_width [expr {$tune_y + 0.265}]
    paint_rect nwell 0 $aux_well_low $unit_width [expr {$aux_y + 0.265}]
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

# Wire the fingers of one device. Strip 0 is a source on the outer side of the
# half, and the gate pads face the gap between the NMOS and PMOS rows.
proc draw_fingers {side role type cy mode} {
    global dev centre
    set geometry $dev($role,$type)
    set nf [dict get $geometry nf]
    set half_height [dict get $geometry half_height]
    set finger_width [dict get $geometry finger_width]
    set l [dict get $geometry l]
    set cx $centre($role)
    set diff_low [expr {$cy + [dict get $geometry diff_centre] - $finger_width / 2.0}]
    set diff_high [expr {$cy + [dict get $geometry diff_centre] + $finger_width / 2.0}]
    set diff_mid [expr {$cy + [dict get $geometry diff_centre]}]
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
        set sx [expr {$cx + [strip_x $geometry $i]}]
        set drain [expr {$i % 2}]
        if {$drain && $mode eq "unit"} {
            half_via $side via1_at $sx $diff_mid
        } elseif {$type eq "n"} {
            half_rect $side m1 [expr {$sx - 0.115}] $ring [expr {$sx + 0.115}] $diff_low
        } else {
            half_rect $side m1 [expr {$sx - 0.115}] $diff_high [expr {$sx + 0.115}] $ring
        }
    }

    # Ring metal1 runs to the device edge, so abutted rings join instead of
    # leaving a 0.05 um slot. On the rail_tune ring it is as tall as the via
    # pad, which would otherwise leave a notch next to a short source strip.
    set half_width [dict get $geometry half_width]
    if {$type eq "p" && $role ne "cross"} {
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
    global dev centre track_y in_y tune_y line_x source_reach
    set own [expr {$side eq "p" ? "out_p" : "out_n"}]
    set other [expr {$side eq "p" ? "out_n" : "out_p"}]
    set cx $centre($role)

    set ny [device_centre_y $role n]
    set py [device_centre_y $role p]
    lassign [draw_fingers $side $role n $ny unit] npad_low npad_high
    lassign [draw_fingers $side $role p $py unit] ppad_low ppad_high

    # join the NMOS and PMOS gates
    half_rect $side m1 [expr {$cx - 0.15}] $npad_low [expr {$cx + 0.15}] $ppad_high

    # tap the gate above the outer source strip
    switch $role {
        signal { set gate_y $in_y }
        load { set gate_y $track_y($own) }
        cross { set gate_y $track_y($other) }
    }
    set tap_x [expr {$cx - $source_reach($role)}]
    half_rect $side m1 $tap_x [expr {$gate_y - 0.16}] $cx [expr {$gate_y + 0.16}]
    half_via $side via1_at $tap_x $gate_y
    half_via $side via2_at $tap_x $gate_y
    if {$role eq "signal"} {
        half_rect $side m3 [expr {$tap_x - 0.25}] [expr {$gate_y - 0.25}] \
            [expr {$line_x(in,bottom) + 0.25}] [expr {$gate_y + 0.25}]
    }

    # run the drains to the own output track
    set drains {}
    foreach type {n p} cy [list $ny $py] {
        set geometry $dev($role,$type)
        set mid [expr {$cy + [dict get $geometry diff_centre]}]
        for {set i 1} {$i <= [dict get $geometry nf]} {incr i 2} {
            set sx [expr {$cx + [strip_x $geometry $i]}]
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

    # tie the PMOS ring to rail_tune
    if {$role ne "cross"} {
        half_via $side via1_at $cx $tune_y
        half_via $side via2_at $cx $tune_y
    }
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

# draw the unit cell
puts "layout: unit cell [on_grid $unit_width] x [on_grid $unit_height] um"
load nauta_ota -force
draw_straps
foreach side {p n} {
    place_half $side unit
    foreach role $roles { draw_inverter $side $role }
}

# Stop the output tracks short of the cell edge, because the neighbour drives other nodes.
horizontal m3 $track_y(out_p) 0.3 [expr {$unit_width - 0.3}] 0.5
horizontal m3 $track_y(out_n) 0.3 [expr {$unit_width - 0.3}] 0.5
property FIXED_BBOX "0 0 [expr {round($unit_width * 200)}] [expr {round($unit_height * 200)}]"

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
        if {$role ne "cross"} {
            half_via $side via1_at $centre($role) $tune_y
            half_via $side via2_at $centre($role) $tune_y
        }
    }
}
property FIXED_BBOX "0 0 [expr {round($unit_width * 200)}] [expr {round($unit_height * 200)}]"

# order OTA_a and OTA_b as ABBA in the top row and BAAB in the bottom row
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

foreach name {top_left bottom_right bottom_left top_right} a [share $ota_a_units 4] b [share $ota_b_units 4] {
    set pattern [expr {[string match top* $name] ? {a b b a} : {b a a b}}]
    set quarter($name) [interleave $a $b $pattern]
}

# put gm1 and gm2 at the centre, gm2 in the top row between two gm1
set gm1_top [expr {$gm1_units / 2}]
set gm1_bottom [expr {$gm1_units - $gm1_top}]
set centre_top [concat [lrepeat [expr {$gm1_top / 2}] gm1] [lrepeat $gm2_units gm2] \
    [lrepeat [expr {$gm1_top - $gm1_top / 2}] gm1]]
set centre_bottom [lrepeat $gm1_bottom gm1]

set row(top) [concat [list dummy] $quarter(top_left) $centre_top [lreverse $quarter(top_right)] [list dummy]]
set row(bottom) [concat [list dummy] $quarter(bottom_left) $centre_bottom [lreverse $quarter(bottom_right)] [list dummy]]

# Pad the shorter row at its centre with dummies, so both rows share one slot grid.
foreach name {top bottom} other {bottom top} {
    while {[llength $row($name)] < [llength $row($other)]} {
        set middle [expr {[llength $row($name)] / 2}]
        set row($name) [linsert $row($name) $middle dummy]
    }
}
set slots [llength $row(top)]
set middle_slot [expr {$slots / 2}]
puts "layout: top row    $row(top)"
puts "layout: bottom row $row(bottom)"

# stack the buses of the channel, p beside n
set bus_order {node2_p node2_n out_p out_n in_p in_n}
set channel_height [expr {[llength $bus_order] * $bus_pitch + 0.4}]
set index 0
foreach bus $bus_order {
    set bus_y($bus) [expr {$channel_height - 0.2 - $bus_pitch / 2.0 - $index * $bus_pitch}]
    incr index
}

# map unit ports to buses for each group
array set port_bus {
    a,in_p out_p   a,in_n out_n   a,out_p node2_p   a,out_n node2_n
    b,in_p node2_n b,in_n node2_p b,out_p out_p     b,out_n out_n
    gm1,in_p in_p  gm1,in_n in_n  gm1,out_p out_p   gm1,out_n out_n
    gm2,in_p out_p gm2,in_n out_n gm2,out_p out_p   gm2,out_n out_n
}

# draw the top cell
load gmc_resonator -force
set row_width [expr {$slots * $unit_width}]
set count(a) 0
set count(b) 0
set count(gm1) 0
set count(gm2) 0
set count(dummy) 0
array set group_name {a ota_a b ota_b gm1 gm1_ gm2 gm2_ dummy dummy}

# place the units, the bottom row mirrored about the channel
foreach which {top bottom} {
    for {set slot 0} {$slot < $slots} {incr slot} {
        set group [lindex $row($which) $slot]
        set x [expr {$slot * $unit_width}]
        if {$which eq "top"} {
            box_um $x $channel_height $x $channel_height
            set orientation {}
        } else {
            box_um $x [expr {-$unit_height}] $x [expr {-$unit_height}]
            set orientation v
        }
        set cell [expr {$group eq "dummy" ? "nauta_dummy" : "nauta_ota"}]
        getcell $cell {*}$orientation
        incr count($group)
        identify x$group_name($group)$count($group)
    }
}

# convert unit y to top cell y
proc row_y {which y} {
    global channel_height
    if {$which eq "top"} { return [expr {$channel_height + $y}] }
    return [expr {-$y}]
}

# draw the buses, the inputs only under gm1
foreach bus {node2_p node2_n out_p out_n} {
    horizontal m3 $bus_y($bus) 0 $row_width $bus_width
}
set gm1_slots {}
foreach which {top bottom} {
    for {set slot 0} {$slot < $slots} {incr slot} {
        if {[lindex $row($which) $slot] eq "gm1"} { lappend gm1_slots $slot }
    }
}
set in_left [expr {[tcl::mathfunc::min {*}$gm1_slots] * $unit_width}]
set in_right [expr {([tcl::mathfunc::max {*}$gm1_slots] + 1) * $unit_width}]
foreach bus {in_p in_n} {
    horizontal m3 $bus_y($bus) $in_left $in_right $bus_width
}

# drop a metal4 line from every unit port to its bus
foreach which {top bottom} {
    for {set slot 0} {$slot < $slots} {incr slot} {
        set group [lindex $row($which) $slot]
        if {$group eq "dummy"} continue
        set left [expr {$slot * $unit_width}]
        foreach port {in_p in_n out_p out_n} {
            set side [string index $port end]
            set kind [expr {[string match in* $port] ? "in" : "out"}]
            set x [expr {$left + [mirror_x $side $line_x($kind,$which)]}]
            set tap [expr {$kind eq "in" ? $in_y : $track_y($port)}]
            set tap_y [row_y $which $tap]
            set target $bus_y($port_bus($group,$port))
            vertical m4 $x $tap_y $target $line_width
            via3_at $x $tap_y
            via3_at $x $target
        }
    }
}

# Place the MIM units in columns over the free line positions of the slots next
# to the centre, p side on the left, with further rows away from the array.
proc mim_columns {side_um} {
    global unit_width
    return [expr {int(ceil(($side_um + 1.9) / $unit_width))}]
}

set mim_gap 1.5
set mim_row_gap 0.9
set mim_cells {}
foreach cap {c1 c2} side_um [list $c1_side $c2_side] units [list $c1_units $c2_units] \
        which {top bottom} {
    box_um 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 scratch_$cap w $side_um l $side_um
    select cell scratch_$cap
    set mim_def [cellname list self]
    delete
    # The first columns of the two sides keep the caps and their bottom plate
    # metal4 strips apart. Further columns step outwards by whole slots.
    set span [mim_columns $side_um]
    set first_slot [expr {$middle_slot - 1}]
    while {$first_slot > 0 && ($slots - 2 * $first_slot) * $unit_width - 2 * $line_x($cap) < $side_um + 3.6} {
        incr first_slot -1
    }
    set per_row [expr {$first_slot / $span + 1}]
    set frame_height [expr {$side_um + 0.4}]
    set row_pitch [expr {$frame_height + $mim_row_gap}]
    if {$which eq "top"} {
        set first_low [expr {$channel_height + $unit_height + $mim_gap}]
    } else {
        set first_low [expr {-$unit_height - $mim_gap - $frame_height}]
    }
    set mim_low($cap) $first_low
    set mim_high($cap) $first_low
    for {set unit 0} {$unit < $units} {incr unit} {
        set column [expr {$unit % $per_row}]
        set level [expr {$unit / $per_row}]
        set slot [expr {$first_slot - $column * $span}]
        foreach side {p n} {
            if {$side eq "p"} {
                set line [expr {$slot * $unit_width + $line_x($cap)}]
                set origin [expr {$line + 0.73}]
                set frame_left [expr {$origin - $side_um / 2.0 - 0.93}]
                set orientation {}
            } else {
                set line [expr {($slots - 1 - $slot) * $unit_width + [mirror_x n $line_x($cap)]}]
                set origin [expr {$line - 0.73}]
                set frame_left [expr {$origin - $side_um / 2.0 - 0.47}]
                set orientation h
            }
            if {$which eq "top"} {
                set low [expr {$first_low + $level * $row_pitch}]
            } else {
                set low [expr {$first_low - $level * $row_pitch}]
            }
            box_um $frame_left $low $frame_left $low
            getcell $mim_def {*}$orientation
            identify x${cap}${side}[expr {$unit + 1}]
            set plate_low [expr {$low + 0.395}]
            set plate_high [expr {$low + $frame_height - 0.395}]
            lappend mim_cells [list $cap $side $column $level $line $plate_low $plate_high $frame_left \
                [expr {$frame_left + $side_um + 1.4}] $low [expr {$low + $frame_height}]]
            set mim_low($cap) [expr {min($mim_low($cap), $low)}]
            set mim_high($cap) [expr {max($mim_high($cap), $low + $frame_height)}]
        }
    }
}

# join the MIM bottom plates with one metal3 sheet a block
foreach cap {c1 c2} {
    set left 1e9
    set right -1e9
    foreach cell $mim_cells {
        if {[lindex $cell 0] ne $cap} continue
        set left [expr {min($left, [lindex $cell 7])}]
        set right [expr {max($right, [lindex $cell 8])}]
    }
    paint_rect m3 $left $mim_low($cap) $right $mim_high($cap)
}

# run the MIM top plates to the nodes, bridging further rows to the first
set node(c1,p) out_p
set node(c1,n) out_n
set node(c2,p) node2_p
set node(c2,n) node2_n
foreach cell $mim_cells {
    lassign $cell cap side column level line plate_low plate_high
    if {$level > 0} {
        set reach [expr {$mim_row_gap + 0.79 + 0.5}]
        if {$cap eq "c1"} {
            vertical m4 $line [expr {$plate_low - $reach}] [expr {$plate_low + 0.5}] $line_width
        } else {
            vertical m4 $line [expr {$plate_high - 0.5}] [expr {$plate_high + $reach}] $line_width
        }
        continue
    }
    set target $bus_y($node($cap,$side))
    if {$cap eq "c1"} {
        vertical m4 $line $target [expr {$plate_low + 0.5}] $line_width
    } else {
        vertical m4 $line [expr {$plate_high - 0.5}] $target $line_width
    }
    if {$cap eq "c1" && $side eq "p" && $column == 0} {
        set c1_first_line $line
        continue
    }
    via3_at $line $target
}

# join the C1 top plate of the p side's first column to node 1 (out_p)
via3_at $c1_first_line $bus_y(out_p)

# extend the straps at both ends to metal4 rail verticals
set end_offset(vss) 1.5
set end_offset(rail_tune) 3.0
set end_offset(rail_aux) 4.5
set rail_layer(vss) m2
set rail_layer(rail_tune) m3
set rail_layer(rail_aux) m2
set rail_y(vss) $vss_y
set rail_y(rail_tune) $tune_y
set rail_y(rail_aux) $aux_strap_y
set vertical_low [expr {min([row_y bottom $aux_strap_y], $mim_low(c2)) - 0.5}]
set vertical_high [expr {max([row_y top $aux_strap_y], $mim_high(c1)) + 0.5}]
set end_left 0
set end_right $row_width
foreach cell $mim_cells {
    set end_left [expr {min($end_left, [lindex $cell 7] - 0.5)}]
    set end_right [expr {max($end_right, [lindex $cell 8] + 0.5)}]
}
foreach end {left right} {
    foreach rail {vss rail_tune rail_aux} {
        if {$end eq "left"} {
            set x [expr {$end_left - $end_offset($rail)}]
            set edge 0
        } else {
            set x [expr {$end_right + $end_offset($rail)}]
            set edge $row_width
        }
        set reach [expr {$x + ($end eq "left" ? -0.5 : 0.5)}]
        foreach which {top bottom} {
            set y [row_y $which $rail_y($rail)]
            horizontal $rail_layer($rail) $y $edge $reach $rail_width
            if {$rail_layer($rail) eq "m2"} { via2_at $x $y }
            via3_at $x $y
        }
        if {$rail eq "vss"} {
            vertical m4 $x $vertical_low $vertical_high 1.0
            foreach cap {c1 c2} {
                via3_at $x [expr {$cap eq "c1" ? $mim_high($cap) - 1.0 : $mim_low($cap) + 1.0}]
            }
        } else {
            vertical m4 $x [row_y bottom $rail_y($rail)] [row_y top $rail_y($rail)] 1.0
        }
        set rail_x($end,$rail) $x
    }
}

# extend the MIM sheets to the vss verticals
foreach cap {c1 c2} {
    set y [expr {$cap eq "c1" ? $mim_high($cap) - 1.0 : $mim_low($cap) + 1.0}]
    horizontal m3 $y $rail_x(left,vss) $rail_x(right,vss) 2.0
}

# label the ports and the inner nodes
proc label_at {text x y layer} {
    box_um $x $y $x $y
    label $text c $layer
}
set label_x [expr {$in_left + 0.15}]
set port_index 1
foreach port {in_p in_n out_p out_n rail_tune rail_aux vss} {
    switch -glob $port {
        in_* { label_at $port $label_x $bus_y($port) metal3 }
        out_* { label_at $port 0.15 $bus_y($port) metal3 }
        default { label_at $port $rail_x(left,$port) [expr {$channel_height / 2.0}] metal4 }
    }
    port make $port_index
    incr port_index
}
label_at node2_p 0.15 $bus_y(node2_p) metal3
label_at node2_n 0.15 $bus_y(node2_n) metal3

# write the layout
select top cell
lassign [box values] left low right high
puts "layout: core [on_grid [expr {($right - $left) / 200.0}]] x [on_grid [expr {($high - $low) / 200.0}]] um"
writeall force
gds write gmc_resonator.gds
puts "layout: wrote build/layout/gmc_resonator.gds"
quit -noprompt
