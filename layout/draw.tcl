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
# Devices and via stacks from the kit's generators
# ------------------------------------------------------------------------------
# A generator puts the lower left corner of its cell at the box, so each
# wrapper makes the cell at the origin and then moves it into place.

# Selected cell centred on (x, y)
proc centre {x y} {
    lassign [box values] x1 y1 x2 y2
    move to [expr {$x - ($x2 - $x1) / 2.0}]um [expr {$y - ($y2 - $y1) / 2.0}]um
}

# One-finger MOS device, its channel centred on (x, y) and its drain left
proc fet {kind name w l x y side} {
    box values 0 0 0 0
    magic::gencell sg13g2::sg13_$kind $name w $w l $l nf 1 \
        topc [expr {$side ne "bottom"}] botc [expr {$side ne "top"}] \
        viasrc 0 viadrn 0 viagate 0
    select cell $name
    lassign [box values] x1 y1 x2 y2
    # The kit's cell ends max(w, 0.3) / 2 + 0.37 um from the channel's centre
    # on a gate contact's side, so the device is placed by that edge.
    set reach [expr {max($w, 0.3) / 2.0 + 0.37}]
    switch $side {
        top    { set bottom [expr {$y + $reach - ($y2 - $y1)}] }
        bottom { set bottom [expr {$y - $reach}] }
        both   { set bottom [expr {$y - ($y2 - $y1) / 2.0}] }
    }
    move to [expr {$x - ($x2 - $x1) / 2.0}]um ${bottom}um
    select clear
}

# Via stack from metal bottom to top, centred on (x, y)
proc stack {name x y bottom top} {
    box values 0 0 0 0
    magic::gencell sg13g2::via $name metalbot $bottom metaltop $top
    select cell $name
    centre $x $y
    select clear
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
