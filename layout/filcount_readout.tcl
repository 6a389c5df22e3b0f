# ==============================================================================
# filcount_readout.tcl  Places the drawn blocks as the readout strip
# ==============================================================================
# The strip is 26 um wide, twice the pixel pitch. From the bottom it holds the
# column source, the P CDAC, the P sampler, the comparator, the N sampler and
# the N CDAC. The N side and the comparator are mirrored top to bottom, so the
# strip is symmetric about the comparator and each hold node runs from its
# CDAC's MSB end through its sampler to the comparator alone.
#
# Run from the project root after the blocks are built:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/filcount_readout.tcl
# It writes build/layout/filcount_readout.gds.

set output build/layout/filcount_readout.gds

drc off
source layout/draw.tcl

# The blocks are read as drawn, so none of their devices is generated again.
gds readonly true
foreach block {colsource cdac cds comparator} {
    gds read build/layout/filcount_$block.gds
}

# ------------------------------------------------------------------------------
# Placement helpers, all in microns
# ------------------------------------------------------------------------------

# Height of a block, from its outline
proc height {cell} {
    load $cell
    select top cell
    return [lindex [box values] 3]
}

# A block with its lower edge at y, mirrored top to bottom when flipped.
proc place {cell name y flipped} {
    box values 0 ${y}um 0 ${y}um
    getcell $cell
    identify $name
    if {$flipped} {
        select cell $name
        upsidedown
        select clear
    }
}

# Position and layer of a block's label, in the block's own coordinates
proc pin {cell name} {
    load $cell
    select top cell
    findlabel $name
    lassign [box values] x y
    select area labels
    set layer [setlabel layer]
    select clear
    return [list $x $y $layer]
}

# ------------------------------------------------------------------------------
# Floor plan
# ------------------------------------------------------------------------------

set order {
    source filcount_colsource 0
    dacp   filcount_cdac      0
    cdsp   filcount_cds       0
    comp   filcount_comparator 1
    cdsn   filcount_cds       1
    dacn   filcount_cdac      1
}
set y 0.0
foreach {name cell flipped} $order {
    set bottom($name) $y
    set size($name) [height $cell]
    set y [expr {$y + $size($name)}]
}
set top $y

# Ports of the blocks, read before the strip is the edit cell
foreach {cell name} {filcount_colsource vbn filcount_colsource vbc
                     filcount_comparator clk filcount_comparator enable
                     filcount_comparator outp filcount_comparator outn} {
    set pins($cell,$name) [pin $cell $name]
}
for {set k 0} {$k < 14} {incr k} {
    set pins(filcount_cdac,d$k) [pin filcount_cdac d$k]
}

load filcount_readout
foreach {name cell flipped} $order {
    place $cell x$name $bottom($name) $flipped
}

# ------------------------------------------------------------------------------
# Joins at the shared edges
# ------------------------------------------------------------------------------

# A piece of a track's layer across the edge at y, overlapping both ends.
proc join {net y} {
    global track_end
    set reach [expr {$track_end + 0.1}]
    track $net [expr {$y - $reach}] [expr {$y + $reach}]
}

# Hold across the edge at y on the layer of that edge
proc join_hold {kind y} {
    global hold_x hold_track track_end
    lassign $hold_track($kind) layer w
    set reach [expr {$track_end + 0.1}]
    rect $layer [expr {$hold_x - $w / 2.0}] [expr {$y - $reach}] \
        [expr {$hold_x + $w / 2.0}] [expr {$y + $reach}]
}

# Source to P CDAC
set edge(source) $bottom(dacp)
join col $edge(source)

# CDAC to sampler on each side
# The column runs on into the N CDAC, so that no piece of its track floats.
foreach {side edge_y} [list p $bottom(cdsp) n $bottom(dacn)] {
    foreach net {col vdd_lv vrefp vrefn vcm clamp} {
        join $net $edge_y
    }
    join_hold cdac $edge_y
    set edge($side) $edge_y
}

# Sampler to comparator on each side
foreach edge_y [list $bottom(comp) $bottom(cdsn)] {
    foreach net {col vdd_lv vrefp vrefn vcm} {
        join $net $edge_y
    }
    join_hold comparator $edge_y
}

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

# A block's port at its place in the strip
proc port_of {name cell pin_name block} {
    global pins bottom size order
    lassign $pins($cell,$pin_name) x y layer
    set flipped [lindex $order [expr {[lsearch -exact $order $block] + 2}]]
    if {$flipped} {
        set y [expr {$bottom($block) + $size($block) - $y}]
    } else {
        set y [expr {$bottom($block) + $y}]
    }
    port $name $layer $x $y
}

# Tracks, on their joins at the P side's CDAC edge
foreach net {col vss vdd_lv vrefp vrefn vcm} {
    lassign $track($net) layer x
    port $net $layer $x $edge(p)
}
lassign $track(clamp) layer x
port phs $layer $x $edge(p)
port phr $layer $x $edge(n)

# Bias lines of the source
foreach net {vbn vbc} {
    port_of $net filcount_colsource $net source
}

# Comparator
foreach net {clk enable outp outn} {
    port_of $net filcount_comparator $net comp
}

# DAC controls of each side
for {set k 0} {$k < 14} {incr k} {
    port_of dp$k filcount_cdac d$k dacp
    port_of dn$k filcount_cdac d$k dacn
}

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

puts "filcount_readout: [format %.2f $top] um high"
file mkdir [file dirname $output]
gds write $output
quit -noprompt
