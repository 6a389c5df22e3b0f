# ==============================================================================
# filcount_colsource.tcl  Draws the cascoded column current sink
# ==============================================================================
# The block is 26 um wide, the width of the readout strip. The column line
# runs up its left edge on Metal2, where the tile leaves it, and the strip's
# VSS beside it on Metal4. The bias lines and VSS cross the strip on Metal3 at
# the bottom. The cascode sits next to the column and the sink beyond it,
# joined by a short Metal1 bar.
#
# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/filcount_colsource.tcl
# It writes build/layout/filcount_colsource.gds.

set width 26.0
set height 12.0
set output build/layout/filcount_colsource.gds

drc off
source layout/draw.tcl

# ------------------------------------------------------------------------------
# Drawing helpers, all in microns
# ------------------------------------------------------------------------------

# A gate contact below a device taken down on Metal2 to its line.
proc gate {x y w line} {
    set bottom [expr {$y - $w / 2.0 - 0.6}]
    rect metal1 [expr {$x - 0.15}] $bottom [expr {$x + 0.15}] [expr {$bottom + 0.4}]
    via1 $x [expr {$bottom + 0.15}]
    rect metal2 [expr {$x - 0.1}] $line [expr {$x + 0.1}] [expr {$bottom + 0.15}]
    via2 $x $line
}

load filcount_colsource

# ------------------------------------------------------------------------------
# Lines across the strip
# ------------------------------------------------------------------------------

# Metal3, bottom to top
set lines {vss 0.5 vbn 1.3 vbc 2.1}
foreach {net y} $lines {
    rect metal3 0 [expr {$y - 0.2}] $width [expr {$y + 0.2}]
    set line($net) $y
}

# Column line, Metal2, where the tile's column a runs
set column [lindex $track(col) 1]
track col $track_end [expr {$height - $track_end}]

# VSS of the strip, Metal4, down to its line
# It alone runs from edge to edge, where it sets the block's outline and
# meets its neighbours by abutment.
track vss 0 $height
square via3 [lindex $track(vss) 1] $line(vss) 0.1

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------

# Both share one centre line, so the bar between them is straight.
set row 7.0
set cascodex 4.0
set sinkx 10.0
fet hv_nmos mc 4.0 1.0 $cascodex $row bottom    ;# cascode, small overdrive for compliance
fet hv_nmos ms 8.0 2.0 $sinkx $row bottom       ;# sink, about 0.15 V overdrive, replica of VBN

# Gates down to their bias lines
gate $cascodex $row 4.0 $line(vbc)
gate $sinkx $row 8.0 $line(vbn)

# Cascode drain to the column
rect metal1 $column [expr {$row - 0.1}] 3.44 [expr {$row + 0.1}]
via1 $column $row

# Cascode source to sink drain
rect metal1 4.56 [expr {$row - 0.1}] 8.94 [expr {$row + 0.1}]

# Sink source and substrate tie to VSS
set tiex 13.0
rect metal1 11.06 [expr {$row - 0.1}] $tiex [expr {$row + 0.1}]
square hvpsd $tiex $row 0.25
square hvpsc $tiex $row 0.08
square metal1 $tiex $row 0.15
via1 12.3 $row
rect metal2 12.2 $line(vss) 12.4 $row
via2 12.3 $line(vss)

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
port col metal2 $column 10.0
foreach net {vbn vbc vss} {
    port $net metal3 20.0 $line($net)
}

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

file mkdir [file dirname $output]
gds write $output
quit -noprompt
