# Painting helpers shared by the layout scripts

# Start a block in a build folder of its own, emptied first, because gencell reuses
# a device cell of the same name that a stale .mag on disk supplies, even an empty one.
proc start_block {name} {
    file mkdir build/layout/$name
    cd build/layout/$name
    foreach stale [glob -nocomplain *.mag] { file delete $stale }
    units internal
    snap internal
    drc off
}

# write every cell and the block's GDS beside the other blocks
proc finish_block {name} {
    select top cell
    lassign [box values] left_edge low right_edge high
    puts "layout: $name [on_grid [expr {($right_edge - $left_edge) / 200.0}]] x [on_grid [expr {($high - $low) / 200.0}]] um"
    writeall force $name
    gds write ../$name.gds
    puts "layout: wrote build/layout/$name.gds"
}

# make one copy of a kit device and return its cell name
proc device_def {name generator args} {
    box 0 0 0 0
    magic::gencell $generator $name {*}$args
    select cell $name
    set definition [cellname list self]
    delete
    return $definition
}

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

proc label_at {text x y layer} {
    box_um $x $y $x $y
    label $text c $layer
}
