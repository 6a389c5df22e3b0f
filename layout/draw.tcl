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

# ------------------------------------------------------------------------------
# Tracks of the readout strip
# ------------------------------------------------------------------------------
# The blocks of the strip meet by abutment, so every net that crosses a shared
# edge keeps one place across the whole strip: its layer, its centre in x and
# its width, in microns. Each block draws a track it carries from 0.3 um
# inside one edge to 0.3 um inside the other, and the strip joins the ends
# across each shared edge. The vss track alone runs from edge to edge, so it
# sets every block's outline and joins by abutment. Every other shape of a block keeps half its
# layer's spacing from a shared edge, and TopMetal1 keeps 0.82 um.
array set track {
    col    {metal2 0.55 0.3}
    vss    {metal4 1.8 0.3}
    vdd_lv {metal4 2.5 0.3}
    vrefp  {metal4 3.2 0.3}
    vrefn  {metal4 3.9 0.3}
    vcm    {metal4 4.6 0.3}
    clamp  {metal4 5.3 0.3}
}

# The hold node crosses the edge between a CDAC and its sampler on TopMetal1
# and the edge between a sampler and the comparator on Metal4, at one x.
set hold_x 13.0
array set hold_track {
    cdac       {metal6 2.0}
    comparator {metal4 0.2}
}

# Ends of a track stop this far inside a shared edge.
set track_end 0.3

# A track of the strip from y1 to y2.
proc track {net y1 y2} {
    global track
    lassign $track($net) layer x w
    rect $layer [expr {$x - $w / 2.0}] $y1 [expr {$x + $w / 2.0}] $y2
}
