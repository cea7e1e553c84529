# offset_generator layout

# device sizes in um, as in the schematic
set replica {w 0.5 l 1}
set pair {w 1.3 l 2}
set tail {w 1 l 2}
set load {w 1 l 2}
set res_width 0.35
set res_length 50

# Row patterns, left to right, one letter a device and x a dummy. The pair row
# holds both pairs about one centre: a MPA, b MPB, c MRA, d MRB.
set pair_row {x c d a b d x c b a c d x}
set tail_row {x n t n t n x b b s b b x}
set load_row {x l o x}
set replica_row {x r r c r x}

# resistor arrays, live segments between two dummies
set divider_segments 6
set branch_segments 4

# channel tracks, trunks and straps
set track_pitch 0.7
set track_width 0.3
set trunk_width 0.4
set strap_width 0.8
set row_left 6.0
set row_gap 2.0
set trunk_x(half) 0.6
set trunk_x(pbias) 1.6
set trunk_x(out) 2.6
set trunk_x(load) 3.6
set trunk_x(vss) 4.6
set trunk_x(rbias) 62.6
set trunk_x(rail_tune) 64.0
set rail_trunk_width 1.0

# rows and channels from the bottom up
set branch_y 3.2
set vss_strap_y 14.5
set track_y(d_rbias) 15.6
set track_y(d_pbias) 16.3
set tail_y 17.9
set track_y(c_vss) 19.8
set track_y(c_ptail) 20.5
set track_y(c_rtail) 21.2
set track_y(c_load) 21.9
set track_y(c_out) 22.6
set pair_y 24.6
set track_y(b_half) 26.6
set track_y(b_trip) 27.3
set track_y(b_load) 28.0
set pmos_base 28.75
set track_y(a_pbias) 31.9
set track_y(a_out) 32.6
set rail_strap_y 33.5

source [file join [file dirname [info script]] paint.tcl]
start_block offset_generator
load offset_generator -force

# Geometry of a generated MOS about its centre, read from the generator's
# output for one gate contact: the ring centre line lies hy from the centre,
# the diffusion starts 0.475 um inside the ring on the side away from the
# gate contact, and the gate pad sits 0.16 um (NMOS) or 0.205 um (PMOS) past
# the diffusion. Check them again after a kit update.
proc mos_shape {kind w l gate_side} {
    set hy [expr {$w / 2.0 + ($kind eq "p" ? 0.655 : 0.63)}]
    set near [expr {$kind eq "p" ? 0.205 : 0.16}]
    if {$gate_side eq "top"} {
        set diff_low [expr {-$hy + 0.475}]
        set diff_high [expr {$diff_low + $w}]
        set pad_low [expr {$diff_high + $near}]
        set pad_high [expr {$pad_low + 0.23}]
    } else {
        set diff_high [expr {$hy - 0.475}]
        set diff_low [expr {$diff_high - $w}]
        set pad_high [expr {$diff_low - $near}]
        set pad_low [expr {$pad_high - 0.23}]
    }
    return [dict create hx [expr {$l / 2.0 + 0.715}] hy $hy strip [expr {$l / 2.0 + 0.145}] \
        pad_half [expr {$l / 2.0 - 0.02}] diff_low $diff_low diff_high $diff_high \
        pad_low $pad_low pad_high $pad_high gate_side $gate_side]
}

# one generated MOS, gate contact on one side, the first of a row with metal on its left ring
proc mos_def {name kind size gate_side first} {
    set generator sky130::sky130_fd_pr__[expr {$kind eq "p" ? "pfet" : "nfet"}]_01v8_lvt
    set contacts [expr {$gate_side eq "top" ? {topc 1 botc 0} : {topc 0 botc 1}}]
    set options [list w [dict get $size w] l [dict get $size l] nf 1 guard 1 {*}$contacts]
    if {$first} { lappend options viagl 100 }
    return [device_def $name $generator {*}$options]
}

proc place_device {definition instance x y shape} {
    set hx [dict get $shape hx]
    set hy [dict get $shape hy]
    box_um [expr {$x - $hx}] [expr {$y - $hy}] [expr {$x - $hx}] [expr {$y - $hy}]
    getcell $definition
    identify $instance
}

# Place a row of devices sharing their guard rings and return the centres.
# The first device carries metal on its left ring for the well or substrate tie.
proc place_row {name kind size gate_side pattern left y} {
    set shape [mos_shape $kind [dict get $size w] [dict get $size l] $gate_side]
    set first_def [mos_def ${name}_first $kind $size $gate_side 1]
    set other_def [mos_def ${name}_unit $kind $size $gate_side 0]
    set pitch [expr {2 * [dict get $shape hx]}]
    set centres {}
    set index 0
    foreach letter $pattern {
        set x [expr {$left + ($index + 0.5) * $pitch}]
        set definition [expr {$index == 0 ? $first_def : $other_def}]
        place_device $definition x${name}_${letter}$index $x $y $shape
        lappend centres $x
        incr index
    }
    return [list $shape $centres]
}

# pin positions of a placed device
proc source_x {shape x} { return [expr {$x - [dict get $shape strip]}] }
proc drain_x {shape x} { return [expr {$x + [dict get $shape strip]}] }

# the end of a strip or gate pad that faces a channel
proc strip_end {shape y} {
    if {[dict get $shape gate_side] eq "top"} {
        return [expr {$y + [dict get $shape diff_low]}]
    }
    return [expr {$y + [dict get $shape diff_high]}]
}
proc pad_end {shape y} {
    if {[dict get $shape gate_side] eq "top"} {
        return [expr {$y + [dict get $shape pad_high]}]
    }
    return [expr {$y + [dict get $shape pad_low]}]
}

# run a strip out to its track
proc strip_to {shape x y track} {
    vertical m1 $x [strip_end $shape $y] $track 0.26
    via1_at $x $track
}

proc gate_to {shape x y track} {
    vertical m1 $x [pad_end $shape $y] $track 0.3
    via1_at $x $track
}

# join the gate pad to the drain strip of a diode
proc diode_join {shape x y} {
    set reach [expr {[dict get $shape strip] + 0.115}]
    if {[dict get $shape gate_side] eq "top"} {
        paint_rect m1 $x [expr {$y + [dict get $shape diff_high] - 0.1}] [expr {$x + $reach}] [expr {$y + [dict get $shape pad_high]}]
    } else {
        paint_rect m1 $x [expr {$y + [dict get $shape pad_low]}] [expr {$x + $reach}] [expr {$y + [dict get $shape diff_low] + 0.1}]
    }
}

# short a dummy's gate to both strips, which then run to the rail
proc dummy_cap {shape x y} {
    set reach [expr {[dict get $shape strip] + 0.115}]
    if {[dict get $shape gate_side] eq "top"} {
        paint_rect m1 [expr {$x - $reach}] [expr {$y + [dict get $shape diff_high] - 0.1}] [expr {$x + $reach}] [expr {$y + [dict get $shape pad_high]}]
    } else {
        paint_rect m1 [expr {$x - $reach}] [expr {$y + [dict get $shape pad_low]}] [expr {$x + $reach}] [expr {$y + [dict get $shape diff_low] + 0.1}]
    }
}

# cap a dummy and run both its strips to a rail
proc tie_dummy {shape x y rail_y} {
    dummy_cap $shape $x $y
    strip_to $shape [source_x $shape $x] $y $rail_y
    strip_to $shape [drain_x $shape $x] $y $rail_y
}

# tie a row's left ring to a track or strap, from the ring's own metal
proc ring_to {shape left y track} {
    vertical m1 $left $y $track 0.26
    via1_at $left $track
}

# track extents, widened by every via that lands on them
proc reach {track x} {
    global track_low track_high
    if {![info exists track_low($track)] || $x < $track_low($track)} { set track_low($track) $x }
    if {![info exists track_high($track)] || $x > $track_high($track)} { set track_high($track) $x }
}

# place the tail mirror row, gates down into channel D
lassign [place_row tail n $tail bottom $tail_row $row_left $tail_y] tail_shape tail_x
set index 0
foreach letter $tail_row x $tail_x {
    set source [source_x $tail_shape $x]
    set drain [drain_x $tail_shape $x]
    switch $letter {
        x {
            tie_dummy $tail_shape $x $tail_y $track_y(c_vss)
            reach c_vss $source
            reach c_vss $drain
        }
        n - b {
            set net [expr {$letter eq "n" ? "pbias" : "rbias"}]
            diode_join $tail_shape $x $tail_y
            gate_to $tail_shape $x $tail_y $track_y(d_$net)
            strip_to $tail_shape $source $tail_y $track_y(c_vss)
            reach d_$net $x
            reach c_vss $source
        }
        t - s {
            set net [expr {$letter eq "t" ? "pbias" : "rbias"}]
            set tail_net [expr {$letter eq "t" ? "ptail" : "rtail"}]
            gate_to $tail_shape $x $tail_y $track_y(d_$net)
            strip_to $tail_shape $source $tail_y $track_y(c_vss)
            strip_to $tail_shape $drain $tail_y $track_y(c_$tail_net)
            reach d_$net $x
            reach c_vss $source
            reach c_$tail_net $drain
        }
    }
    incr index
}
ring_to $tail_shape $row_left $tail_y $track_y(c_vss)
reach c_vss $row_left

# Place the pair row half a pitch to the right of the tail row, so that the
# strips of the two rows that meet in channel C never share an x.
set pair_shape [mos_shape n [dict get $pair w] [dict get $pair l] top]
set pair_left [expr {$row_left + [dict get $pair_shape hx]}]
lassign [place_row pair n $pair top $pair_row $pair_left $pair_y] pair_shape pair_x
foreach letter $pair_row x $pair_x {
    set source [source_x $pair_shape $x]
    set drain [drain_x $pair_shape $x]
    if {$letter eq "x"} {
        tie_dummy $pair_shape $x $pair_y $track_y(c_vss)
        reach c_vss $source
        reach c_vss $drain
        continue
    }
    set gate [dict get {a half b trip c trip d half} $letter]
    set tail_net [dict get {a ptail b ptail c rtail d rtail} $letter]
    set drain_net [dict get {a load b out c load d out} $letter]
    gate_to $pair_shape $x $pair_y $track_y(b_$gate)
    strip_to $pair_shape $source $pair_y $track_y(c_$tail_net)
    strip_to $pair_shape $drain $pair_y $track_y(c_$drain_net)
    reach b_$gate $x
    reach c_$tail_net $source
    reach c_$drain_net $drain
}
ring_to $pair_shape $pair_left $pair_y $track_y(c_vss)
reach c_vss $pair_left

# replica NMOS beside the pair row, in a ring of its own
set mnr_shape [mos_shape n [dict get $replica w] [dict get $replica l] top]
set mnr_def [mos_def mnr n $replica top 1]
set pair_right [expr {[lindex $pair_x end] + [dict get $pair_shape hx]}]
set mnr_left [expr {$pair_right + 0.6}]
set mnr_x [expr {$mnr_left + [dict get $mnr_shape hx]}]
set mnr_y [expr {$pair_y - [dict get $pair_shape hy] + [dict get $mnr_shape hy]}]
place_device $mnr_def xmnr $mnr_x $mnr_y $mnr_shape
diode_join $mnr_shape $mnr_x $mnr_y
gate_to $mnr_shape $mnr_x $mnr_y $track_y(b_trip)
strip_to $mnr_shape [source_x $mnr_shape $mnr_x] $mnr_y $track_y(c_vss)
ring_to $mnr_shape $mnr_left $mnr_y $track_y(c_vss)
reach b_trip $mnr_x
reach c_vss [source_x $mnr_shape $mnr_x]

# place the output mirror and the replica PMOS rows, gates down into channel B
set load_shape [mos_shape p [dict get $load w] [dict get $load l] bottom]
set load_y [expr {$pmos_base + [dict get $load_shape hy]}]
lassign [place_row load p $load bottom $load_row $row_left $load_y] load_shape load_x
set replica_shape [mos_shape p [dict get $replica w] [dict get $replica l] bottom]
set replica_left [expr {$row_left + [llength $load_row] * 2 * [dict get $load_shape hx] + $row_gap}]
set replica_y [expr {$pmos_base + [dict get $replica_shape hy]}]
lassign [place_row replica p $replica bottom $replica_row $replica_left $replica_y] replica_shape replica_x

proc pmos_row {shape pattern centres y} {
    global track_y rail_strap_y
    foreach letter $pattern x $centres {
        set source [source_x $shape $x]
        set drain [drain_x $shape $x]
        switch $letter {
            x {
                tie_dummy $shape $x $y $rail_strap_y
            }
            l - r {
                set net [expr {$letter eq "l" ? "load" : "trip"}]
                diode_join $shape $x $y
                gate_to $shape $x $y $track_y(b_$net)
                strip_to $shape $source $y $rail_strap_y
                reach b_$net $x
            }
            o - c {
                set gate [expr {$letter eq "o" ? "load" : "trip"}]
                set drain_net [expr {$letter eq "o" ? "out" : "pbias"}]
                gate_to $shape $x $y $track_y(b_$gate)
                strip_to $shape $source $y $rail_strap_y
                strip_to $shape $drain $y $track_y(a_$drain_net)
                reach b_$gate $x
                reach a_$drain_net $drain
            }
        }
    }
}
pmos_row $load_shape $load_row $load_x $load_y
pmos_row $replica_shape $replica_row $replica_x $replica_y
ring_to $load_shape $row_left $load_y $rail_strap_y
ring_to $replica_shape $replica_left $replica_y $rail_strap_y

# Resistor arrays turned along x, the divider string above the branch with a
# shared ring. A row's pads lie 26.0 um either side of the array centre and
# its ring centre line 27.645 um, from the generator's output for L = 50 um.
set res_pitch [expr {$res_width + 0.48}]
set half_body [expr {($res_length - 0.16) / 2.0}]
set pad_reach [expr {$half_body + 1.08}]
set ring_reach [expr {$half_body + 2.725}]
set res_x [expr {$row_left + $ring_reach}]

proc array_half {count} {
    global res_pitch
    return [expr {$count * $res_pitch / 2.0 + 0.325}]
}

proc place_array {name count y} {
    global res_width res_length res_x ring_reach
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 $name w $res_width l $res_length \
        nx $count m 1 guard 1 viagb 100 viagt 100
    select cell $name
    set definition [cellname list self]
    delete
    box_um [expr {$res_x - $ring_reach}] [expr {$y - [array_half $count]}] \
        [expr {$res_x - $ring_reach}] [expr {$y - [array_half $count]}]
    getcell $definition 90
    identify $name
}

set branch_count [expr {$branch_segments + 2}]
set divider_count [expr {$divider_segments + 2}]
set divider_y [expr {$branch_y + [array_half $branch_count] + [array_half $divider_count]}]
place_array xrb $branch_count $branch_y
place_array xrh $divider_count $divider_y

# row centre and pad x of each array, rows numbered from 0 at the bottom dummy
proc row_y {centre count row} {
    global res_pitch
    return [expr {$centre + ($row - ($count - 1) / 2.0) * $res_pitch}]
}
proc pad_x {side} {
    global res_x pad_reach
    return [expr {$side eq "left" ? $res_x - $pad_reach : $res_x + $pad_reach}]
}

# join row j to row j + 1, odd junctions on the left, so both ends face right
proc join_rows {centre count junction} {
    set side [expr {$junction % 2 ? "left" : "right"}]
    set x [pad_x $side]
    paint_rect m1 [expr {$x - 0.6}] [expr {[row_y $centre $count $junction] - 0.125}] \
        [expr {$x + 0.6}] [expr {[row_y $centre $count [expr {$junction + 1}]] + 0.125}]
}

proc tie_to_ring {centre count row side} {
    global res_x ring_reach
    set y [row_y $centre $count $row]
    set sign [expr {$side eq "left" ? -1 : 1}]
    horizontal m1 $y [pad_x $side] [expr {$res_x + $sign * $ring_reach}] 0.25
}

foreach {centre count segments} [list $branch_y $branch_count $branch_segments $divider_y $divider_count $divider_segments] {
    for {set junction 1} {$junction < $segments} {incr junction} {
        join_rows $centre $count $junction
    }
    foreach row [list 0 [expr {$count - 1}]] {
        tie_to_ring $centre $count $row left
        tie_to_ring $centre $count $row right
    }
}

# Divider ends: RH[5] on rail_tune at row 1, RH[0] on the ring (vss) at the
# top, and the half tap at the middle junction on the left.
set rail_row_y(divider) [row_y $divider_y $divider_count 1]
tie_to_ring $divider_y $divider_count $divider_segments right
set half_y [expr {([row_y $divider_y $divider_count 3] + [row_y $divider_y $divider_count 4]) / 2.0}]

# Branch ends: RB[3] on rail_tune at row 1, RB[0] on rbias at the top.
set rail_row_y(branch) [row_y $branch_y $branch_count 1]
set rbias_y [row_y $branch_y $branch_count $branch_segments]

# stubs from the array ends out to their trunks
proc stub_to_trunk {x y trunk_x} {
    via1_at $x $y
    horizontal m2 $y [expr {min($x, $trunk_x) - 0.16}] [expr {max($x, $trunk_x) + 0.2}] $::track_width
    via2_at $trunk_x $y
}
foreach array {divider branch} {
    stub_to_trunk [pad_x right] $rail_row_y($array) $trunk_x(rail_tune)
}
stub_to_trunk [pad_x right] $rbias_y $trunk_x(rbias)
stub_to_trunk [pad_x left] $half_y $trunk_x(half)

# Run metal1 along both ring ends past the shared edge, where the two
# generated ends stop short of each other, and up to the vss strap.
set array_bottom [expr {$branch_y - [array_half $branch_count]}]
set array_top [expr {$divider_y + [array_half $divider_count]}]
set ring_right [expr {$res_x + $ring_reach}]
vertical m1 [expr {$res_x - $ring_reach}] $array_bottom $array_top 0.26
vertical m1 $ring_right $array_bottom $vss_strap_y 0.26
via1_at $ring_right $vss_strap_y

# draw the tracks, each out to its trunk where it has one
foreach {track net} {d_rbias rbias d_pbias pbias c_vss vss c_ptail {} c_rtail {} c_load load c_out out \
        b_half half b_trip {} b_load load a_pbias pbias a_out out} {
    if {$net ne ""} { reach $track $trunk_x($net) }
    horizontal m2 $track_y($track) [expr {$track_low($track) - 0.2}] [expr {$track_high($track) + 0.2}] $track_width
    if {$net ne ""} { via2_at $trunk_x($net) $track_y($track) }
}

# trunks between the tracks of each net
proc trunk {net low high {width 0.4}} {
    global trunk_x
    vertical m3 $trunk_x($net) [expr {$low - 0.25}] [expr {$high + 0.25}] $width
}
trunk half $half_y $track_y(b_half)
trunk pbias $track_y(d_pbias) $track_y(a_pbias)
trunk out $track_y(c_out) $track_y(a_out)
trunk load $track_y(c_load) $track_y(b_load)
trunk vss $vss_strap_y $track_y(c_vss)
trunk rbias $rbias_y $track_y(d_rbias)
trunk rail_tune $rail_row_y(branch) $rail_strap_y $rail_trunk_width

# rail straps
horizontal m2 $vss_strap_y [expr {$trunk_x(vss) - 0.3}] [expr {$ring_right + 0.3}] $strap_width
via2_at $trunk_x(vss) $vss_strap_y
horizontal m2 $rail_strap_y [expr {$row_left - 0.3}] [expr {$trunk_x(rail_tune) + 0.5}] $strap_width
via2_at $trunk_x(rail_tune) $rail_strap_y

# label the ports in the schematic's order
set port_index 0
proc port_at {name x y layer} {
    global port_index
    label_at $name $x $y $layer
    port make [incr port_index]
}
port_at rail_tune [expr {$row_left + 1.0}] $rail_strap_y metal2
port_at out $trunk_x(out) [expr {$track_y(a_out) - 0.5}] metal3
port_at vss [expr {$trunk_x(vss) + 1.0}] $vss_strap_y metal2

finish_block offset_generator
quit -noprompt
