# divider layout

# resistor units of the string, their pitch, and one dummy at each end
set res_width 2
set res_length 125
set res_units 6
set res_pitch 3.4

# MIM steps: one column of units a step (square, the kit allows 2 to 30 um)
set mim_side 19.5
set mim_rows 4
set mim_row_gap 1.4
set mim_column_gap 1.6

# routing lines above the string, the substrate tap below it
set line_pitch 1.2
set line_width 0.4
set bar_width 0.8
set tap_gap 1.5

# painting helpers, then a build folder of its own
source [file join [file dirname [info script]] paint.tcl]
start_block divider
load divider -force

# The kit's high-resistance poly generators each take one fixed width, so the
# 2 um unit is drawn by the 1.41 um generator with its width limit lifted; the
# drawing rules are the same for every width, and extraction names it
# sky130_fd_pr__res_high_po with w = 2, as the schematic has it.
set resistor [device_def scratch_res sky130::sky130_fd_pr__res_high_po_1p41 \
    w $res_width l $res_length guard 0 wmax 0]
set mim [device_def scratch_mim sky130::sky130_fd_pr__cap_mim_m3_1 w $mim_side l $mim_side]

# generator geometry: body, contact heads and their metal1 about the centre
set body_half [expr {($res_length - 0.16) / 2.0}]
set reach [expr {$body_half + 2.16}]
set head_y [expr {$body_half + 1.08}]
set head_half [expr {$res_width / 2.0 - 0.05}]

# place the string, dummies at slots 0 and res_units + 1, all in one orientation
set slots [expr {$res_units + 2}]
for {set slot 0} {$slot < $slots} {incr slot} {
    set x [expr {$slot * $res_pitch}]
    box_um [expr {$x - $res_width / 2.0}] -$reach [expr {$x - $res_width / 2.0}] -$reach
    getcell $resistor
    if {$slot == 0 || $slot == $slots - 1} {
        identify xdummy$slot
    } else {
        identify xr$slot
    }
}

proc slot_x {slot} {
    global res_pitch
    return [expr {$slot * $res_pitch}]
}

# join the units head to head: odd units at the bottom, even ones at the top
for {set unit 1} {$unit < $res_units} {incr unit} {
    set y [expr {$unit % 2 ? -$head_y : $head_y}]
    horizontal m1 $y [slot_x $unit] [slot_x [expr {$unit + 1}]] 1.0
}

# routing lines above the string, one a net
set line_order {vss tap_lo tap_hi top}
set index 0
foreach net $line_order {
    set line_y($net) [expr {$reach + 1.8 + $index * $line_pitch}]
    incr index
}

# run a metal1 stub from a top head up to its line
proc stub {x net} {
    global head_y line_y
    vertical m1 $x $head_y $line_y($net) 0.3
    via1_at $x $line_y($net)
}
stub [slot_x 1] top
stub [expr {([slot_x 2] + [slot_x 3]) / 2.0}] tap_hi
stub [expr {([slot_x 4] + [slot_x 5]) / 2.0}] tap_lo
stub [slot_x $res_units] vss
stub [slot_x 0] vss
stub [slot_x [expr {$slots - 1}]] vss

# substrate tap below the string, joined to the vss line at the left
set tap_y [expr {-$reach - $tap_gap}]
set tap_left [expr {[slot_x 0] - 3.0}]
set tap_right [expr {[slot_x [expr {$slots - 1}]] + 1.5}]
paint_rect psubdiffcont $tap_left [expr {$tap_y - 0.085}] $tap_right [expr {$tap_y + 0.085}]
paint_rect viali [expr {$tap_left + 0.06}] [expr {$tap_y - 0.085}] [expr {$tap_right - 0.06}] [expr {$tap_y + 0.085}]
horizontal m1 $tap_y $tap_left $tap_right 0.5
set tie_x [expr {$tap_left + 0.5}]
vertical m1 $tie_x $tap_y $line_y(vss) 0.4
via1_at $tie_x $line_y(vss)

# dummy bottom heads onto the tap
foreach slot [list 0 [expr {$slots - 1}]] {
    set x [slot_x $slot]
    paint_rect m1 [expr {$x - $head_half}] $tap_y [expr {$x + $head_half}] -$head_y
}

# The MIM steps form a chain of columns, each step's bottom-plate strap facing
# the next step's top plate: top | C1 | tap_hi | C2 | tap_lo | C3 | vss.
set half [expr {$mim_side / 2.0}]
set plate_half_height [expr {$half + 0.2}]
set row_pitch [expr {2 * $plate_half_height + $mim_row_gap}]
set column_pitch [expr {$mim_side + 1.86 + $mim_column_gap}]
set bank_left [expr {[slot_x [expr {$slots - 1}]] + $res_width / 2.0 + 2.5}]
set steps {c1 c2 c3}
for {set column 0} {$column < 3} {incr column} {
    set cx($column) [expr {$bank_left + $half + 0.93 + $column * $column_pitch}]
    for {set row 0} {$row < $mim_rows} {incr row} {
        set cy [expr {$reach - $plate_half_height - $row * $row_pitch}]
        box_um [expr {$cx($column) - $half - 0.93}] [expr {$cy - $plate_half_height}] \
            [expr {$cx($column) - $half - 0.93}] [expr {$cy - $plate_half_height}]
        getcell $mim
        identify x[lindex $steps $column]_[expr {$row + 1}]
    }
}
set bank_low [expr {$reach - $mim_rows * $row_pitch + $mim_row_gap}]

# generator geometry of a unit about its centre x
proc top_left {column} { global cx half; return [expr {$cx($column) - $half - 0.535}] }
proc top_right {column} { global cx half; return [expr {$cx($column) + $half - 0.925}] }
proc strap_left {column} { global cx half; return [expr {$cx($column) + $half + 0.43}] }
proc strap_right {column} { global cx half; return [expr {$cx($column) + $half + 0.91}] }

# join the units of each step across the row gaps
for {set column 0} {$column < 3} {incr column} {
    for {set row 1} {$row < $mim_rows} {incr row} {
        set gap_high [expr {$reach - $row * $row_pitch + $mim_row_gap}]
        set gap_low [expr {$gap_high - $mim_row_gap}]
        paint_rect m3 [expr {$cx($column) - $half - 0.93}] $gap_low [expr {$cx($column) + $half + 0.93}] $gap_high
        paint_rect m4 [top_left $column] [expr {$gap_low - 0.5}] [top_right $column] [expr {$gap_high + 0.5}]
        paint_rect m4 [strap_left $column] [expr {$gap_low - 0.1}] [strap_right $column] [expr {$gap_high + 0.1}]
    }
}

# join each strap to the next step's top plate along the whole column
set strap_low [expr {$bank_low + 0.06}]
set strap_high [expr {$reach - 0.06}]
for {set column 0} {$column < 2} {incr column} {
    paint_rect m4 [strap_left $column] $strap_low [expr {[top_left [expr {$column + 1}]] + 0.5}] $strap_high
}

# raise a bar from each node of the chain to its line
set bar_left(top) [top_left 0]
set bar_left(tap_hi) [expr {([strap_left 0] + [top_left 1]) / 2.0 - $bar_width / 2.0}]
set bar_left(tap_lo) [expr {([strap_left 1] + [top_left 2]) / 2.0 - $bar_width / 2.0}]
set bar_left(vss) [strap_left 2]
foreach net $line_order {
    set x [expr {$bar_left($net) + $bar_width / 2.0}]
    paint_rect m4 $bar_left($net) [expr {$reach - 1.0}] [expr {$bar_left($net) + $bar_width}] [expr {$line_y($net) + 0.25}]
    via3_at $x $line_y($net)
    via2_at $x $line_y($net)
    set line_right($net) $x
}

# draw the lines from the left edge of the string to their bars
foreach net $line_order {
    horizontal m2 $line_y($net) [expr {$tie_x - 0.2}] [expr {$line_right($net) + 0.2}] $line_width
}

# label the ports
set port_index 1
foreach port {top tap_hi tap_lo vss} {
    if {$port eq "vss"} {
        label_at $port [expr {$tap_left + 0.3}] $tap_y metal1
    } else {
        label_at $port [expr {$tie_x + 0.6}] $line_y($port) metal2
    }
    port make $port_index
    incr port_index
}

# write the layout
finish_block divider
quit -noprompt
