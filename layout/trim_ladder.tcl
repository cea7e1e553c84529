# trim_ladder layout

# coarse string, unit counts and sizes in um
set top_units 39
set bottom_units 20
set coarse_w 2.85
set coarse_l 7.6
set centre_l 2.4

# step string, segments a step from code 0 to code 15, and the shunt
set segment_w 1.41
set segment_l 0.6
set step_segments {8 7 6 5 4 4 4 4 4 4 4 5 6 7 8}
set shunt_segments 2

# switches and the default path
set switch_w 3
set switch_l 0.15
set default_w 0.35
set default_l 100

# MIM sizes (w along x, l along y)
set mim(cbot0) {30 27.25}
set mim(cbot1) {30 27.25}
set mim(ctop) {30 30}
set mim(cfeed) {12.5 12.5}
set mim(cdefault) {30 30}
set mim(cstring) {8 8}

# rows, channel tracks and rails
set vss_x 0.6
set rail_width 0.5
set array_left 2.0
set switch_y 3.3
set step_y 9.0
set track_y(shunt) 13.0
set track_y(t15) 14.0
set track_y(inject) 15.0
set coarse_y 22.6
set default_y 30.6
set strap_y(t8) 32.5
set strap_y(top) 33.5
set strap_y(vss) 34.5
set mim_bottom 36.5
set mim_gap 2.0
set plate_strap_y 68.5
set rail_strap_y 70.5

source [file join [file dirname [info script]] paint.tcl]
start_block trim_ladder
load trim_ladder -force

# Offsets of the kit generators, read from their output: the resistor pad spans
# 0.3 to 1.85 um beyond the body end, the guard ring centre lies 2.725 um beyond
# it and 0.325 um beyond the last pitch, and each placement box is the ring
# centre line. Check them again after a kit update.
proc half_body {l} { return [expr {($l - 0.16) / 2.0}] }
proc pad_y {l side} {
    set reach [expr {[half_body $l] + 1.08}]
    return [expr {$side eq "top" ? $reach : -$reach}]
}
proc ring_y {l} { return [expr {[half_body $l] + 2.725}] }

# place a generated cell with its origin at (x, y)
proc place_at {generator name x y half_x half_y options {orientation ""}} {
    box_um 0 0 0 0
    magic::gencell $generator $name {*}$options
    select cell $name
    set definition [cellname list self]
    delete
    box_um [expr {$x - $half_x}] [expr {$y - $half_y}] [expr {$x - $half_x}] [expr {$y - $half_y}]
    if {$orientation eq ""} { getcell $definition } else { getcell $definition $orientation }
    identify $name
}

# one array of equal resistors with a dummy at each end, in one orientation
proc resistor_array {name w l count centre_x centre_y} {
    set pitch [expr {$w + 0.48}]
    set generator sky130::sky130_fd_pr__res_high_po_[string map {. p} [format %.2f $w]]
    set half_x [expr {$count * $pitch / 2.0 + 0.325}]
    place_at $generator $name $centre_x $centre_y $half_x [ring_y $l] \
        [list w $w l $l nx $count m 1 guard 1 viagb 100 viagt 100]
}

# column centres, numbered from 0 at the left dummy
proc column_x {array column} {
    global array_x array_pitch array_count
    return [expr {$array_x($array) + ($column - ($array_count($array) - 1) / 2.0) * $array_pitch($array)}]
}

# join two columns with a metal1 bridge over their pads
proc join_pads {array l centre_y left right side} {
    set y [expr {$centre_y + [pad_y $l $side]}]
    paint_rect m1 [column_x $array $left] [expr {$y - 0.6}] [column_x $array $right] [expr {$y + 0.6}]
}

# tie a column's pad to the guard ring on its side
proc tie_to_ring {array l centre_y column side} {
    set x [column_x $array $column]
    set sign [expr {$side eq "top" ? 1 : -1}]
    vertical m1 $x [expr {$centre_y + [pad_y $l $side]}] [expr {$centre_y + $sign * [ring_y $l]}] 0.5
}

# coarse array: dummy, Rtop from the top end, Rbot down to vss, dummy
set coarse_count [expr {$top_units + $bottom_units + 2}]
set array_count(coarse) $coarse_count
set array_pitch(coarse) [expr {$coarse_w + 0.48}]
set array_x(coarse) [expr {$array_left + $coarse_count * $array_pitch(coarse) / 2.0 + 0.41}]
resistor_array coarse $coarse_w $coarse_l $coarse_count $array_x(coarse) $coarse_y

# The string through Rtop and Rbot breaks at the centre junction, whose two
# ends (inject and t[15]) face the channel below.
proc coarse_side {junction} {
    global top_units
    return [expr {($junction - $top_units) % 2 == 0 ? "bottom" : "top"}]
}
proc opposite {side} { return [expr {$side eq "top" ? "bottom" : "top"}] }
set last_coarse [expr {$top_units + $bottom_units}]
for {set junction 1} {$junction < $last_coarse} {incr junction} {
    if {$junction == $top_units} continue
    join_pads coarse $coarse_l $coarse_y $junction [expr {$junction + 1}] [coarse_side $junction]
}
foreach column [list 0 [expr {$coarse_count - 1}]] {
    tie_to_ring coarse $coarse_l $coarse_y $column top
    tie_to_ring coarse $coarse_l $coarse_y $column bottom
}
set top_side [opposite [coarse_side 1]]
set vss_side [opposite [coarse_side [expr {$last_coarse - 1}]]]
tie_to_ring coarse $coarse_l $coarse_y $last_coarse $vss_side

# step array: dummy, shunt, the step string from t[15] to t[0], dummy
set string_segments [tcl::mathop::+ {*}$step_segments]
set step_count [expr {$shunt_segments + $string_segments + 2}]
set array_count(step) $step_count
set array_pitch(step) [expr {$segment_w + 0.48}]
set array_x(step) [expr {$array_left + $step_count * $array_pitch(step) / 2.0 + 0.41}]
resistor_array step $segment_w $segment_l $step_count $array_x(step) $step_y

# Junction j joins columns j and j + 1, on the top side for even j, so both free
# ends of the live columns face the channel.
proc step_side {junction} { return [expr {$junction % 2 == 0 ? "top" : "bottom"}] }
set last_step [expr {$step_count - 2}]
for {set junction 1} {$junction < $last_step} {incr junction} {
    join_pads step $segment_l $step_y $junction [expr {$junction + 1}] [step_side $junction]
}
foreach column [list 0 [expr {$step_count - 1}]] {
    tie_to_ring step $segment_l $step_y $column top
    tie_to_ring step $segment_l $step_y $column bottom
}

# tap positions, counted back from the t[0] end of the string
set from_zero 0
for {set code 0} {$code < 16} {incr code} {
    set junction [expr {$last_step - $from_zero}]
    if {$code == 0} {
        set tap_x($code) [column_x step $last_step]
        set tap_side($code) [opposite [step_side [expr {$last_step - 1}]]]
    } else {
        set tap_x($code) [expr {([column_x step $junction] + [column_x step [expr {$junction + 1}]]) / 2.0}]
        set tap_side($code) [step_side $junction]
    }
    set tap_pad_y($code) [expr {$step_y + [pad_y $segment_l $tap_side($code)]}]
    if {$code < 15} { incr from_zero [lindex $step_segments $code] }
}

# Rcentre beside the step array, its top ring level with the step array's
set centre_pitch [expr {$coarse_w + 0.48}]
set centre_y [expr {$step_y + [ring_y $segment_l] - [ring_y $centre_l]}]
set centre_x [expr {$array_x(step) + $step_count * $array_pitch(step) / 2.0 + 0.41 + 0.6 + $centre_pitch / 2.0 + 0.41}]
place_at sky130::sky130_fd_pr__res_high_po_2p85 rcentre $centre_x $centre_y [expr {$centre_pitch / 2.0 + 0.325}] \
    [ring_y $centre_l] [list w $coarse_w l $centre_l nx 1 m 1 guard 1 viagb 100 viagt 100]
horizontal m1 [expr {$step_y + [ring_y $segment_l]}] [column_x step [expr {$step_count - 1}]] $centre_x 0.23

# switches under their taps, gate pad down, source strip on the tap line
for {set code 0} {$code < 16} {incr code} {
    set x [expr {$tap_x($code) + 0.22}]
    place_at sky130::sky130_fd_pr__nfet_01v8 switch$code $x $switch_y 0.79 2.13 \
        [list w $switch_w l $switch_l nf 1 m 1 guard 1 topc 0 botc 1 viagt 100]
    set switch_x($code) $x
}

# join the switch rings and the array rings to the vss rail
set switch_right [expr {$switch_x(0) + 0.79}]
horizontal m1 [expr {$switch_y + 2.13}] $vss_x $switch_right 0.23
horizontal m1 [expr {$step_y - [ring_y $segment_l]}] $vss_x [column_x step 0] 0.23
horizontal m1 [expr {$coarse_y - [ring_y $coarse_l]}] $vss_x [column_x coarse 0] 0.23
foreach y [list [expr {$switch_y + 2.13}] [expr {$step_y - [ring_y $segment_l]}] [expr {$coarse_y - [ring_y $coarse_l]}]] {
    via1_at $vss_x $y
}

# taps down to the switch sources
set source_y [expr {$switch_y + 1.2}]
for {set code 0} {$code < 16} {incr code} {
    via1_at $tap_x($code) $tap_pad_y($code)
    vertical m2 $tap_x($code) $source_y $tap_pad_y($code) 0.3
    via1_at $tap_x($code) $source_y
}

# gates down to the select pins
for {set code 0} {$code < 16} {incr code} {
    vertical m1 $switch_x($code) 0 [expr {$switch_y - 1.62}] 0.26
}

# drains on one metal3 tap bus
set drain_y [expr {$switch_y - 0.9}]
for {set code 0} {$code < 16} {incr code} {
    set x [expr {$switch_x($code) + 0.22}]
    via1_at $x $drain_y
    via2_at $x $drain_y
}
set tap_line_x 143.0
horizontal m3 $drain_y [expr {$switch_x(15) + 0.22 - 0.25}] [expr {max($tap_line_x, $switch_x(0) + 0.22) + 0.25}] 0.3
via3_at $tap_line_x $drain_y

# Rcentre bottom to t[0], clear of the switch drain
set centre_bottom [expr {$centre_y + [pad_y $centre_l bottom]}]
via1_at $centre_x $centre_bottom
vertical m2 $centre_x $centre_bottom $source_y 0.3
horizontal m2 $source_y $tap_x(0) $centre_x 0.3

# channel runs: the shunt end to t[0], t[15] to Rbot, inject to Rcentre
proc rise {x from to} {
    via1_at $x $from
    vertical m2 $x $from $to 0.3
    via2_at $x $to
}
set shunt_end_y [expr {$step_y + [pad_y $segment_l [opposite [step_side 1]]]}]
rise [column_x step 1] $shunt_end_y $track_y(shunt)
rise $tap_x(0) $tap_pad_y(0) $track_y(shunt)
horizontal m3 $track_y(shunt) [expr {[column_x step 1] - 0.25}] [expr {$tap_x(0) + 0.25}] 0.3

set centre_end_y [expr {$coarse_y + [pad_y $coarse_l [coarse_side $top_units]]}]
set rbot_x [column_x coarse [expr {$top_units + 1}]]
set inject_x [column_x coarse $top_units]
rise $tap_x(15) $tap_pad_y(15) $track_y(t15)
rise $rbot_x $centre_end_y $track_y(t15)
horizontal m3 $track_y(t15) [expr {$tap_x(15) - 0.25}] [expr {$rbot_x + 0.25}] 0.3

set centre_top [expr {$centre_y + [pad_y $centre_l top]}]
rise $inject_x $centre_end_y $track_y(inject)
rise $centre_x $centre_top $track_y(inject)
horizontal m3 $track_y(inject) [expr {$inject_x - 0.25}] [expr {$centre_x + 0.25}] 0.3

# Rdefault along the row above, t[8] end under Cbot0 and tap end under Cdefault
set default_reach [expr {[half_body $default_l] + 1.08}]
set default_right [expr {$tap_line_x - 17.5}]
set default_x [expr {$default_right - $default_reach}]
set default_left [expr {$default_x - $default_reach}]
place_at sky130::sky130_fd_pr__res_high_po_0p35 rdefault $default_x $default_y [ring_y $default_l] \
    [expr {($default_w + 0.48) / 2.0 + 0.325}] [list w $default_w l $default_l nx 1 m 1 guard 1 viagb 100 viagt 100] 90
set default_ring_left [expr {$default_x - [ring_y $default_l]}]
horizontal m1 $default_y $vss_x $default_ring_left 0.3
via1_at $vss_x $default_y
foreach x [list $default_left $default_right] {
    via1_at $x $default_y
    via2_at $x $default_y
    via3_at $x $default_y
}

# MIM row, bottoms aligned
set x [expr {$array_left + 1.0}]
foreach cap {cbot0 cbot1 ctop cfeed cdefault cstring} {
    lassign $mim($cap) w l
    set mim_x($cap) [expr {$x + $w / 2.0 + 0.93}]
    set mim_y($cap) [expr {$mim_bottom + $l / 2.0 + 0.2}]
    place_at sky130::sky130_fd_pr__cap_mim_m3_1 $cap $mim_x($cap) $mim_y($cap) [expr {$w / 2.0 + 0.93}] \
        [expr {$l / 2.0 + 0.2}] [list w $w l $l]
    set x [expr {$x + $w + 1.86 + $mim_gap}]
}

# top plate reach on metal4, from below and from the plate strap above
proc plate_centre_x {cap} {
    global mim_x
    return [expr {$mim_x($cap) - 0.73}]
}
proc into_plate {x from cap} {
    global mim mim_bottom
    lassign $mim($cap) w l
    vertical m4 $x $from [expr {$mim_bottom + 0.2 + 0.195 + 0.5}] 1.0
}
proc plate_up {cap} {
    global mim mim_y plate_strap_y
    lassign $mim($cap) w l
    vertical m4 [plate_centre_x $cap] [expr {$mim_y($cap) + $l / 2.0 - 0.7}] [expr {$plate_strap_y + 0.5}] 2.0
}

# top plates: t[8] on Cbot and Ctop, tap on Cfeed and Cdefault
foreach cap {cbot0 cbot1 ctop cfeed cdefault} { plate_up $cap }
horizontal m4 $plate_strap_y [expr {[plate_centre_x cbot0] - 1.0}] [expr {[plate_centre_x ctop] + 1.0}] 1.0
horizontal m4 $plate_strap_y [expr {[plate_centre_x cfeed] - 1.0}] [expr {[plate_centre_x cdefault] + 1.0}] 1.0

# t[8] up from the step array, tap up from the bus, Rdefault ends up into their plates
set t8_x $tap_x(8)
via2_at $t8_x $tap_pad_y(8)
via3_at $t8_x $tap_pad_y(8)
into_plate $t8_x $tap_pad_y(8) ctop
into_plate $tap_line_x $drain_y cdefault
into_plate $default_left $default_y cbot0
into_plate $default_right $default_y cdefault

# t[0] up into Cstring
via2_at $tap_x(0) $tap_pad_y(0)
via3_at $tap_x(0) $tap_pad_y(0)
into_plate $tap_x(0) $tap_pad_y(0) cstring

# bottom plates down to their straps: vss, top and t[8]
proc plate_down {cap strap} {
    global mim mim_x mim_bottom strap_y
    lassign $mim($cap) w l
    set half [expr {min(4.0, $w / 4.0)}]
    set x [plate_centre_x $cap]
    paint_rect m3 [expr {$x - $half}] [expr {$strap_y($strap) - 0.25}] [expr {$x + $half}] [expr {$mim_bottom + 0.5}]
}
foreach cap {cbot0 cbot1} { plate_down $cap vss }
foreach cap {ctop cfeed} { plate_down $cap top }
plate_down cdefault t8
horizontal m3 $strap_y(vss) [expr {$vss_x - 0.25}] [expr {[plate_centre_x cbot1] + 4.0}] 0.5
horizontal m3 $strap_y(top) [expr {[column_x coarse 1] - 0.25}] [expr {[plate_centre_x cfeed] + 3.25}] 0.5
horizontal m3 $strap_y(t8) [expr {$t8_x - 0.25}] [expr {[plate_centre_x cdefault] + 4.0}] 0.5
via3_at $t8_x $strap_y(t8)

# Cstring's bottom plate reaches the rail over the top of the row, clear of the Cdefault straps
set riser_x [expr {$mim_x(ctop) + 10.0}]
lassign $mim(ctop) w l
vertical m3 $riser_x [expr {$mim_y(ctop) + $l / 2.0 - 0.5}] [expr {$rail_strap_y + 0.25}] 1.0
lassign $mim(cstring) w l
vertical m3 [plate_centre_x cstring] [expr {$mim_y(cstring) + $l / 2.0 - 0.5}] [expr {$rail_strap_y + 0.25}] 1.0
horizontal m3 $rail_strap_y [expr {$riser_x - 0.5}] [expr {[plate_centre_x cstring] + 0.5}] 0.5

# top end of Rtop up to its strap
set top_pad_y [expr {$coarse_y + [pad_y $coarse_l $top_side]}]
rise [column_x coarse 1] $top_pad_y $strap_y(top)

# vss rail
vertical m2 $vss_x [expr {$switch_y + 1.8}] [expr {$strap_y(vss) + 0.25}] $rail_width
via2_at $vss_x $strap_y(vss)

# label the ports in the schematic's order
set port_index 0
proc port_at {name x y layer} {
    global port_index
    label_at $name $x $y $layer
    port make [incr port_index]
}
port_at top [expr {[column_x coarse 1] + 0.5}] $strap_y(top) metal3
port_at tap [expr {$switch_x(15) + 0.22}] $drain_y metal3
for {set code 15} {$code >= 0} {incr code -1} {
    port_at sel\[$code\] $switch_x($code) 0.2 metal1
}
port_at vss $vss_x [expr {$switch_y + 3.0}] metal2
port_at inject [expr {$inject_x + 1.0}] $track_y(inject) metal3

finish_block trim_ladder
quit -noprompt
