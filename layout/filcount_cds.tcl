# ==============================================================================
# filcount_cds.tcl  Draws one side of the CDS sampler
# ==============================================================================
# The block is 26 um wide, the width of the readout strip. The column line
# runs up its left edge on Metal2, where the tile leaves it. The clamp, its
# substrate tie and the lines across the strip sit in a band at the bottom,
# the sampling capacitor fills the middle, and a band at the top takes the
# hold node down to Metal4. The hold node leaves the bottom edge on TopMetal1
# and the top edge on Metal4, both at the middle of the strip.
#
# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/filcount_cds.tcl
# It writes build/layout/filcount_cds.gds.
#
# The same cell serves the P side and the N side, so both clamps inject alike
# and both plates couple alike to the column.

set width 26.0
set output build/layout/filcount_cds.gds

drc off
source layout/draw.tcl

load filcount_cds

# ------------------------------------------------------------------------------
# Lines across the strip
# ------------------------------------------------------------------------------

# Metal3, bottom to top
set lines {vss 0.5 clamp 1.5 vcm 2.5}
foreach {net y} $lines {
    rect metal3 0 [expr {$y - 0.2}] $width [expr {$y + 0.2}]
    set line($net) $y
}

# ------------------------------------------------------------------------------
# Tracks of the readout strip
# ------------------------------------------------------------------------------

# Column, where the tile's column a runs, and the supplies and references
set column 0.55
set height 32.2
foreach net {col vdd_lv vrefp vrefn vcm} {
    track $net $track_end [expr {$height - $track_end}]
}

# VSS alone runs from edge to edge, where it sets the block's outline and
# meets its neighbours by abutment.
track vss 0 $height

# Clamp from its line to the CDAC side
track clamp $track_end [expr {$line(clamp) + 0.2}]

# Metal4 tracks on their Metal3 lines
foreach net {vss clamp vcm} {
    square via3 [lindex $track($net) 1] $line($net) 0.1
}

# ------------------------------------------------------------------------------
# Sampling capacitor
# ------------------------------------------------------------------------------

# The plate is 22.3 um square for 0.75 pF, and its Metal5 reaches 0.6 um past
# it, so the device is 23.5 um square, centred across the strip.
set capx [expr {($width - 23.5) / 2.0}]
set capy 6.5
box values ${capx}um ${capy}um ${capx}um ${capy}um
magic::gencell sg13g2::cap_cmim cs w 22.3 l 22.3    ;# C_S, 746 fF of area and 3.6 fF of perimeter

# Bottom plate to the column
rect metal5 0.3 8.0 [expr {$capx + 0.1}] 9.0
stack colstack $column 8.5 metal2 metal5

# ------------------------------------------------------------------------------
# Clamp to VCM
# ------------------------------------------------------------------------------

# The clamp sits right of the middle, so that its drain meets the hold node
# where that leaves the bottom edge, clear of the tracks.
set clampx 15.0
set clampy 4.6
fet hv_nmos mc 0.6 0.6 $clampx $clampy bottom    ;# row-rail gate needs L of 0.6 um, settles to 0.1 LSB in 170 ns

# Gate down to the clamp line
rect metal1 [expr {$clampx - 0.15}] 3.65 [expr {$clampx + 0.15}] 4.16
via1 $clampx 3.8
rect metal2 [expr {$clampx - 0.1}] $line(clamp) [expr {$clampx + 0.1}] 3.8
via2 $clampx $line(clamp)

# Source down to the VCM line
set sourcex [expr {$clampx + 1.45}]
rect metal1 [expr {$clampx + 0.36}] 4.5 [expr {$sourcex + 0.15}] 4.7
via1 $sourcex $clampy
rect metal2 [expr {$sourcex - 0.1}] $line(vcm) [expr {$sourcex + 0.1}] $clampy
via2 $sourcex $line(vcm)

# Drain up to the top plate
# The hold node's TopMetal1 comes up from the bottom edge over a Metal5
# island beside the clamp, well below the bottom plate so that the island
# keeps the plate's spacing, and on into the top plate.
rect metal1 $hold_x 4.5 [expr {$clampx - 0.36}] 4.7
stack holdstack $hold_x $clampy metal1 metal5
square via5 $hold_x $clampy 0.31
rect metal6 [expr {$hold_x - 1.0}] $track_end [expr {$hold_x + 1.0}] 10.0

# Substrate tie on VSS
set tiex [expr {$clampx + 3.0}]
square hvpsd $tiex $clampy 0.25
square hvpsc $tiex $clampy 0.08
via1 $tiex $clampy
rect metal2 [expr {$tiex - 0.1}] $line(vss) [expr {$tiex + 0.1}] $clampy
via2 $tiex $line(vss)

# ------------------------------------------------------------------------------
# Hold node to the comparator
# ------------------------------------------------------------------------------

# The top plate reaches up past the bottom plate to a Metal5 island, 0.29 um
# above the plate, and the island drops to Metal4 by Via4. TopMetal1 stops
# 0.9 um below the top edge, and Metal4 crosses it.
set holdy 30.6
rect metal6 [expr {$hold_x - 0.82}] 29.0 [expr {$hold_x + 0.82}] [expr {$holdy + 0.7}]
square via5 $hold_x $holdy 0.31
stack holdtop $hold_x $holdy metal4 metal5
rect metal4 [expr {$hold_x - 0.1}] $holdy [expr {$hold_x + 0.1}] [expr {$height - $track_end}]

# ------------------------------------------------------------------------------
# Port labels on metal
# ------------------------------------------------------------------------------

# Each label sits on a small piece of its metal in this cell, since Magic
# keeps a label's layer only where its cell has paint.
proc port {name layer x y} {
    square $layer $x $y 0.1
    box values ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
}
port col metal2 $column 15.0
port hold metal6 13.0 18.0
foreach net {clamp vcm vss} {
    port $net metal3 13.0 $line($net)
}

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

file mkdir [file dirname $output]
gds write $output
quit -noprompt
