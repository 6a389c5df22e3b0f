# ==============================================================================
# draw.tcl  Painting helpers shared by the layout scripts
# ==============================================================================
# Magic's own port command stays unshadowed here, because the kit's device
# generators call it, so each script defines its port helper after its last
# device.

# A rectangle of one layer from its lower left to its upper right corner,
# in microns.
proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# A square of half-width h around (x, y).
proc square {layer x y h} {
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# Via1 with its Metal1 and Metal2 pads.
proc via1 {x y} {
    square metal1 $x $y 0.15
    square metal2 $x $y 0.15
    square via1 $x $y 0.1
}

# Via2 with its Metal2 and Metal3 pads.
proc via2 {x y} {
    square metal2 $x $y 0.15
    square metal3 $x $y 0.15
    square via2 $x $y 0.1
}
