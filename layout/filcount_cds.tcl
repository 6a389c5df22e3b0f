# ==============================================================================
# filcount_cds.tcl  Draws one side of the CDS sampler
# ==============================================================================
# The block is 26 um wide, the width of the readout strip. The column line
# runs up its left edge on Metal2, where the tile leaves it. The clamp, its
# substrate tie and the lines across the strip sit in a band at the bottom,
# and the sampling capacitor fills the rest.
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

# ------------------------------------------------------------------------------
# Drawing helpers, all in microns
# ------------------------------------------------------------------------------

# An sg13_hv_nmos from the kit's generator, its diffusion centred on (x, y),
# the gate contact below and the drain on the left.
proc fet {name w l x y} {
    set llx [expr {$x - $l / 2.0 - 0.34}]
    set lly [expr {$y - 0.095 - $w / 2.0 - 0.275}]
    box values ${llx}um ${lly}um ${llx}um ${lly}um
    magic::gencell sg13g2::sg13_hv_nmos $name w $w l $l nf 1 \
        topc 0 botc 1 viasrc 0 viadrn 0 viagate 0
}

# A via stack from the kit's generator, centred on (x, y).
proc stack {name x y bottom top} {
    box values 0 0 0 0
    magic::gencell sg13g2::via $name metalbot $bottom metaltop $top
    select cell $name
    set size [box values]
    set dx [expr {$x - ([lindex $size 0] + [lindex $size 2]) / 2.0}]
    set dy [expr {$y - ([lindex $size 1] + [lindex $size 3]) / 2.0}]
    if {$dx >= 0} { move e ${dx}um } else { move w [expr {-$dx}]um }
    if {$dy >= 0} { move n ${dy}um } else { move s [expr {-$dy}]um }
    select clear
}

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

# Column line, Metal2, where the tile's column a runs
set column 0.55
set height 30.0
rect metal2 [expr {$column - 0.15}] 0 [expr {$column + 0.15}] $height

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

set clampx 6.0
set clampy 4.6
fet mc 0.6 0.6 $clampx $clampy    ;# row-rail gate needs L of 0.6 um, settles to 0.1 LSB in 170 ns

# Gate down to the clamp line
rect metal1 [expr {$clampx - 0.15}] 3.65 [expr {$clampx + 0.15}] 4.16
via1 $clampx 3.8
rect metal2 [expr {$clampx - 0.1}] $line(clamp) [expr {$clampx + 0.1}] 3.8
via2 $clampx $line(clamp)

# Source down to the VCM line
set sourcex 7.45
rect metal1 6.36 4.5 [expr {$sourcex + 0.15}] 4.7
via1 $sourcex $clampy
rect metal2 [expr {$sourcex - 0.1}] $line(vcm) [expr {$sourcex + 0.1}] $clampy
via2 $sourcex $line(vcm)

# Drain up to the top plate
# TopMetal1 comes down beside the clamp to a Metal5 island, well below the
# bottom plate so that the island keeps the plate's spacing.
set islandx 3.5
rect metal1 $islandx 4.5 5.64 4.7
stack holdstack $islandx $clampy metal1 metal5
square via5 $islandx $clampy 0.31
rect metal6 [expr {$islandx - 0.82}] [expr {$clampy - 0.82}] \
    [expr {$islandx + 0.82}] 10.0

# Substrate tie on VSS
set tiex 9.0
square hvpsd $tiex $clampy 0.25
square hvpsc $tiex $clampy 0.08
via1 $tiex $clampy
rect metal2 [expr {$tiex - 0.1}] $line(vss) [expr {$tiex + 0.1}] $clampy
via2 $tiex $line(vss)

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
