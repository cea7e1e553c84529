# input_coupler layout

# MIM units a side (square, the kit allows 2 to 30 um) and their vertical gap
set mim_side 25
set mim_units 4
set mim_gap 1.4

# bias resistors and the replica inverter
set res_width 0.35
set res_length 100
set pmos {w 6 l 1}
set nmos {w 1 l 0.5}

# distance from the axis to each bank's plate, resistor offset, rail straps
set bank_offset 5.0
set res_offset 1.5
set rail_width 1.0
set line_width 0.3

# painting helpers, then a build folder of its own
source [file join [file dirname [info script]] paint.tcl]
start_block input_coupler
load input_coupler -force

proc mirror_x {side x} {
    if {$side eq "p"} { return $x }
    return [expr {-$x}]
}

set mim [device_def scratch_mim sky130::sky130_fd_pr__cap_mim_m3_1 w $mim_side l $mim_side]
set resistor [device_def scratch_res sky130::sky130_fd_pr__res_high_po_0p35 \
    w $res_width l $res_length guard 0]

# Offsets of the MIM generator's output about its own origin: the bottom plate
# reaches 0.93 um past the capm side and 0.2 um past its ends, and the top
# plate metal4 and the bottom-plate strap sit off centre toward the strap.
set half [expr {$mim_side / 2.0}]
set plate_half_height [expr {$half + 0.2}]
set unit_pitch [expr {2 * $plate_half_height + $mim_gap}]
set bank_height [expr {$mim_units * 2 * $plate_half_height + ($mim_units - 1) * $mim_gap}]

# The p bank is flipped so that its bottom-plate strap faces outward and the
# top plates reach the axis; the n bank is its mirror image.
set bank_x [expr {-$bank_offset - $half - 0.93}]
set top_left [expr {$bank_x - $half + 0.925}]
set top_right [expr {$bank_x + $half + 0.535}]
set strap_left [expr {$bank_x - $half - 0.91}]
set strap_right [expr {$bank_x - $half - 0.43}]
set plate_left [expr {$bank_x - $half - 0.93}]
set plate_right [expr {$bank_x + $half + 0.93}]

# place the MIM units of both banks
for {set unit 0} {$unit < $mim_units} {incr unit} {
    set y [expr {-$bank_height / 2.0 + $plate_half_height + $unit * $unit_pitch}]
    set low [expr {$y - $plate_half_height}]
    box_um [expr {$bank_x - $half + 0.53}] $low [expr {$bank_x - $half + 0.53}] $low
    getcell $mim h
    identify xcp[expr {$unit + 1}]
    box_um [expr {-$bank_x - $half - 0.93}] $low [expr {-$bank_x - $half - 0.93}] $low
    getcell $mim
    identify xcn[expr {$unit + 1}]
}

# join the plates of each bank across the gaps
for {set unit 1} {$unit < $mim_units} {incr unit} {
    set gap_low [expr {-$bank_height / 2.0 + $unit * $unit_pitch - $mim_gap}]
    set gap_high [expr {$gap_low + $mim_gap}]
    foreach side {p n} {
        paint_rect m3 [mirror_x $side $plate_left] $gap_low [mirror_x $side $plate_right] $gap_high
        paint_rect m4 [mirror_x $side $strap_left] [expr {$gap_low - 0.1}] [mirror_x $side $strap_right] [expr {$gap_high + 0.1}]
        paint_rect m4 [mirror_x $side $top_left] [expr {$gap_low - 0.5}] [mirror_x $side $top_right] [expr {$gap_high + 0.5}]
    }
}

# place the bias resistors beside the axis, heads level with the bank ends
set body_half [expr {($res_length - 0.16) / 2.0}]
set head_y [expr {$body_half + 1.08}]
set res_reach [expr {$body_half + 2.16}]
foreach side {p n} {
    set x [mirror_x $side -$res_offset]
    box_um [expr {$x - $res_width / 2.0}] -$res_reach [expr {$x - $res_width / 2.0}] -$res_reach
    getcell $resistor
    identify xr$side
}

# run each top plate to its resistor head and down to metal1
set exit_y $head_y
foreach side {p n} {
    horizontal m4 $exit_y [mirror_x $side $top_right] [mirror_x $side -$res_offset] $line_width
    set x [mirror_x $side -$res_offset]
    via3_at $x $exit_y
    via2_at $x $exit_y
    via1_at $x $exit_y
}

# Replica inverter on the axis below the resistors. Its gates are contacted at
# the top only, because a lower gate pad would sit 0.05 um from the metal that
# runs past it to the rails or the drains. The rings take contacts on the side that meets their rail. The offsets
# below are the generator's own geometry for these options (frame, diffusion
# and pad places), read from its output; check them again after a kit update.
set pmos_def [device_def scratch_pmos sky130::sky130_fd_pr__pfet_01v8_lvt \
    w [dict get $pmos w] l [dict get $pmos l] nf 1 guard 1 topc 1 botc 0 viagl 100]
set nmos_def [device_def scratch_nmos sky130::sky130_fd_pr__nfet_01v8_lvt \
    w [dict get $nmos w] l [dict get $nmos l] nf 1 guard 1 topc 1 botc 0 viagb 100]
set pmos_frame_x [expr {[dict get $pmos l] / 2.0 + 0.715}]
set pmos_frame_y [expr {[dict get $pmos w] / 2.0 + 0.655}]
set pmos_well [expr {$pmos_frame_y + 0.265}]
set nmos_frame_x [expr {[dict get $nmos l] / 2.0 + 0.715}]
set nmos_frame_y [expr {[dict get $nmos w] / 2.0 + 0.63}]
set nmos_well [expr {$nmos_frame_y + 0.265}]
set pmos_y [expr {-$bank_height / 2.0 - 1.5 - $pmos_well}]
set nmos_y [expr {$pmos_y - $pmos_well - 1.5 - $nmos_well}]
box_um -$pmos_frame_x [expr {$pmos_y - $pmos_frame_y}] -$pmos_frame_x [expr {$pmos_y - $pmos_frame_y}]
getcell $pmos_def
identify xmpb
box_um -$nmos_frame_x [expr {$nmos_y - $nmos_frame_y}] -$nmos_frame_x [expr {$nmos_y - $nmos_frame_y}]
getcell $nmos_def
identify xmnb

# find the strips, gate pads and ring metal about each device centre
set pmos_strip [expr {[dict get $pmos l] / 2.0 + 0.145}]
set nmos_strip [expr {[dict get $nmos l] / 2.0 + 0.145}]
set pmos_diff_low [expr {$pmos_y - [dict get $pmos w] / 2.0 - 0.18}]
set pmos_gate_low [expr {$pmos_diff_low + [dict get $pmos w] + 0.205}]
set pmos_gate_high [expr {$pmos_gate_low + 0.23}]
set nmos_diff_high [expr {$nmos_y + [dict get $nmos w] / 2.0 - 0.155}]
set nmos_gate_low [expr {$nmos_diff_high + 0.16}]
set nmos_gate_high [expr {$nmos_gate_low + 0.23}]
set nmos_ring [expr {$nmos_y - $nmos_frame_y + 0.1}]

# bias: both resistor heads, the gates and the drains
horizontal m1 -$head_y -$res_offset $res_offset $line_width
vertical m1 0 $pmos_gate_low -$head_y $line_width
paint_rect m1 0.3 [expr {$pmos_gate_high - 0.5}] [expr {$pmos_strip + 0.115}] $pmos_gate_high
paint_rect m1 [expr {$nmos_strip - 0.115}] [expr {$nmos_diff_high - 0.2}] [expr {$pmos_strip + 0.115}] $pmos_diff_low
paint_rect m1 -0.23 $nmos_gate_low [expr {$nmos_strip + 0.115}] $nmos_gate_high

# rail straps along the bottom, vss on metal1 above rail_tune on metal2
set vss_y [expr {$nmos_y - $nmos_well - 0.5 - $rail_width / 2.0}]
set tune_y [expr {$vss_y - $rail_width - 0.5}]
horizontal m1 $vss_y $plate_left [expr {-$plate_left}] $rail_width
horizontal m2 $tune_y $plate_left [expr {-$plate_left}] $rail_width

# NMOS source and ring down to vss
paint_rect m1 [expr {-$nmos_strip - 0.115}] $nmos_ring [expr {-$nmos_strip + 0.115}] $nmos_diff_high
paint_rect m1 -0.5 $vss_y 0.5 $nmos_ring

# PMOS source and ring out to a metal2 drop onto rail_tune
set drop_x -2.6
paint_rect m1 $drop_x [expr {$pmos_y - 0.15}] [expr {-$pmos_strip + 0.115}] [expr {$pmos_y + 0.15}]
via1_at $drop_x $pmos_y
vertical m2 $drop_x $tune_y $pmos_y $line_width

# label the ports
set port_index 1
foreach port {pad_p pad_n in_p in_n rail_tune vss} {
    set side [string index $port end]
    switch -glob $port {
        pad_* { label_at $port [mirror_x $side [expr {$plate_left + 0.3}]] 0 metal3 }
        in_* { label_at $port [mirror_x $side [expr {$top_right + 0.2}]] $exit_y metal4 }
        rail_tune { label_at $port 0 $tune_y metal2 }
        vss { label_at $port 0 $vss_y metal1 }
    }
    port make $port_index
    incr port_index
}

# write the layout
finish_block input_coupler
quit -noprompt
