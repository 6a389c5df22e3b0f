# ==============================================================================
# filcount_tile.tcl  Draws the two by two tile of counting pixels
# ==============================================================================
# The pixel pitch is 13 um in both directions, so the tile is 26 um square.
# Column b is column a mirrored and row 1 is row 0 moved up by one pitch, so
# every X and P node has the same shape and the same neighbours.
#
# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/filcount_tile.tcl
# It writes build/layout/filcount_tile.gds.
#
# The counter capacitor is 12.1 um by 10.65 um, not square. Its Metal5 plate
# must reach 0.6 um past it inside the tile, and the path of its top plate
# down to the devices needs a Metal5 island with 2.35 um of clear band beside
# the capacitor. At 13 um pitch that leaves 10.65 um, and the mirrored
# columns leave 12.1 um, which gives 193.3 fF, within 1 % of 195 fF.

set pitch 13.0
set output build/layout/filcount_tile.gds

drc off
source layout/draw.tcl

# ------------------------------------------------------------------------------
# Drawing helpers, all in microns
# ------------------------------------------------------------------------------

# Via3 inside a strap and a line that both carry it.
proc via3 {x y} {
    square via3 $x $y 0.1
}

# ------------------------------------------------------------------------------
# Pixel
# ------------------------------------------------------------------------------

load filcount_pixel

# Lines across the pixel, Metal3, bottom to top
set lines {vdd 0.6 vq 1.2 vs 1.8 vg 2.4 tg 3.0 tgb 3.6 rs 4.2 vrst 4.8 rst 5.4}
foreach {net y} $lines {
    rect metal3 0 [expr {$y - 0.15}] $pitch [expr {$y + 0.15}]
    set line($net) $y
}

# Straps joining the rows of each global line, Metal4
# The straps that cross the counter node carry steady levels.
set straps {tgb 1.45 tg 1.95 vg 2.5 vdd 3.8 vq 4.3 vs 4.8}
foreach {net x} $straps {
    rect metal4 [expr {$x - 0.1}] 0 [expr {$x + 0.1}] $pitch
    via3 $x $line($net)
}

# Column line, Metal2
rect metal2 0.4 0 0.7 $pitch

# Counter capacitor, its plate of Metal5 over the whole pixel
box values 0 0 0 0
magic::gencell sg13g2::cap_cmim mc w 12.1 l 10.65 ccov 10

# Sheet above the capacitor, with a notch around the island
rect metal5 0 11.85 2.68 $pitch
rect metal5 3.72 11.85 $pitch $pitch

# Island and top plate path
# TopMetal1 leaves the strip over the capacitor sideways, so that it keeps
# 1.64 um from the strip of the pixel above.
rect via5 2.89 12.06 3.51 12.68
rect metal6 2.38 10.0 4.02 13.0
rect metal6 4.02 10.0 7.47 11.64
stack cstack 3.2 12.37 metal1 metal5

# Readout, M7 mirrored with its source on the left
fet hv_nmos m8 1.0 0.6 2.7 6.8 bottom
fet hv_nmos m7 3.0 1.0 3.65 9.5 top
select cell m7
sideways
select clear

# Readout wiring
rect metal1 2.83 7.0 3.32 8.2
rect metal1 0.4 6.7 2.34 6.9
via1 0.55 6.8
rect metal1 2.55 5.7 2.85 6.16
via1 2.7 5.85
rect metal2 2.6 $line(rs) 2.8 5.85
via2 2.7 $line(rs)
via1 4.34 8.3
rect metal2 4.24 $line(vdd) 4.44 8.3
via2 4.34 $line(vdd)

# Flushed reset
# Its jumpers keep 0.65 um from the column line.
fet hv_nmos m4 0.3 0.6 2.1 12.3 bottom
rect metal1 1.3 12.22 1.74 12.65
via1 1.45 12.5
rect metal2 1.35 $line(vrst) 1.55 12.5
via2 1.45 $line(vrst)
rect metal1 1.85 11.4 2.15 12.01
via1 2.0 11.55
rect metal2 1.9 $line(rst) 2.1 11.55
via2 2.0 $line(rst)

# Counter node
rect metal1 2.46 12.2 5.1 12.4
rect metal1 4.7 12.12 5.38 12.31
rect metal1 3.55 11.14 3.75 12.4

# Charge transfer amplifier and time gate
fet hv_nmos m3 0.3 0.6 5.5 11.2 bottom
fet hv_nmos m2 0.3 0.6 7.1 11.2 bottom
fet hv_nmos m6 0.36 2.2 9.4 11.2 bottom
fet hv_nmos m5 0.3 0.6 5.74 12.2 top

# X and P, short and on Metal1 only
rect metal1 5.86 11.1 6.74 11.3
rect metal1 6.2 11.1 6.4 12.28
rect metal1 7.46 11.1 8.34 11.3

# Gate jumpers
# M3's drain joins its own gate contact on Metal1, so no pixel device but M7
# meets the supply.
rect metal1 4.65 11.12 5.14 11.28
rect metal1 4.7 10.4 5.14 11.28
rect metal1 4.7 10.4 5.65 10.91
foreach {x net} {5.5 tgb 7.1 tg 9.4 vg} {
    rect metal1 [expr {$x - 0.15}] 10.4 [expr {$x + 0.15}] 10.91
    via1 $x 10.55
    rect metal2 [expr {$x - 0.1}] $line($net) [expr {$x + 0.1}] 10.55
    via2 $x $line($net)
}
rect metal1 10.46 11.12 11.0 11.28
via1 10.85 11.2
rect metal2 10.75 $line(vs) 10.95 11.2
via2 10.85 $line(vs)

# Guard of VS beside X and over P
# The kit's post-layout model leaves each gate's outer fringe, 0.12 fF a
# side, to the extraction, and Magic extracts little of it. Without this
# guard C_P fell short and the step at ss_cold was 5.85 mV. The guard adds
# the charge back as wiring to a steady level and screens X and P from the
# anode.
rect metal1 10.56 11.12 10.76 11.75
rect metal1 6.6 11.55 10.76 11.75
rect metal1 6.6 11.55 6.8 12.4

# Quench and substrate tie
fet hv_nmos m1 0.6 0.6 11.4 12.2 bottom
rect metal1 11.25 11.15 11.55 11.78
via1 11.4 11.3
rect metal2 11.3 $line(vq) 11.5 11.3
via2 11.4 $line(vq)
rect hvpsd 12.25 11.95 12.75 12.45
rect hvpsc 12.42 12.12 12.58 12.28
rect metal1 11.76 12.1 12.7 12.3
stack sstack 12.5 12.2 metal1 metal5

# Anode
# It runs along the top edge, 0.5 um clear of X.
rect metal1 5.46 12.49 6.02 12.98
rect metal1 5.46 12.78 11.04 12.98
rect metal1 10.78 12.2 11.04 12.98

# ------------------------------------------------------------------------------
# Tile
# ------------------------------------------------------------------------------

load filcount_tile

# Pixels, column b mirrored
set width [expr {2 * $pitch}]
foreach {name x y flip} [list a0 0 0 0 b0 $width 0 1 a1 0 $pitch 0 b1 $width $pitch 1] {
    box values ${x}um ${y}um ${x}um ${y}um
    if {$flip} {
        getcell filcount_pixel h child 0 0
    } else {
        getcell filcount_pixel child 0 0
    }
    identify x$name
    select clear
}

# Port labels on metal
# Each label sits on a small piece of its metal in this cell, over the
# pixel's own, since Magic keeps a label's layer only where its cell has paint.
proc port {name layer x y} {
    square $layer $x $y 0.1
    box values ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
}
port col_a metal2 0.55 1.0
port col_b metal2 [expr {$width - 0.55}] 1.0
foreach row {0 1} {
    set y0 [expr {$row * $pitch}]
    foreach net {rs rst vrst} {
        port ${net}_$row metal3 6.0 [expr {$y0 + $line($net)}]
    }
    port anode_a$row metal1 8.0 [expr {$y0 + 12.88}]
    port anode_b$row metal1 [expr {$width - 8.0}] [expr {$y0 + 12.88}]
}
foreach net {tg tgb vq vg vs vdd} {
    port $net metal3 6.0 $line($net)
}
port vss metal5 6.0 6.0

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

file mkdir [file dirname $output]
gds write $output
quit -noprompt
