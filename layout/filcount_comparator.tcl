# ==============================================================================
# filcount_comparator.tcl  Draws the StrongARM comparator of the readout strip
# ==============================================================================
# The block is 26 um wide, two pixel pitches, and mirrored about x = 13 um.
# From the bottom up it holds the integration capacitors, the tail, the input
# quad, the latch with its precharge, and the clock gating with the SR latch.
# The input quad is a row of four fingers, XM1A XM2A XM2B XM1B, so both
# inputs share one centroid. inp enters at the top and inn at the bottom, and
# each reaches its two fingers through a line that is the other's mirror.
#
# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/filcount_comparator.tcl
# It writes build/layout/filcount_comparator.gds.

set width 26.0
set middle 13.0
set output build/layout/filcount_comparator.gds

drc off
source layout/draw.tcl

load filcount_comparator

# ------------------------------------------------------------------------------
# Drawing helpers, all in microns
# ------------------------------------------------------------------------------

# The comparator's rectangles take their corners in either order.
proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# A wire 0.2 um wide from (x1, y1) to (x2, y2), straight or with one bend.
proc wire {layer x1 y1 x2 y2} {
    rect $layer [expr {min($x1, $x2) - 0.1}] [expr {$y1 - 0.1}] [expr {max($x1, $x2) + 0.1}] [expr {$y1 + 0.1}]
    rect $layer [expr {$x2 - 0.1}] [expr {min($y1, $y2) - 0.1}] [expr {$x2 + 0.1}] [expr {max($y1, $y2) + 0.1}]
}

proc via3 {x y} {
    square metal3 $x $y 0.2
    square metal4 $x $y 0.2
    square via3 $x $y 0.1
}

# Offset of a finger contact from the gate centre, and of the gate contact.
proc finger {w l} {
    if {$w < 0.3} { return [expr {$l / 2.0 + 0.22}] }
    return [expr {$l / 2.0 + 0.19}]
}
proc contact {w} {
    return [expr {max($w, 0.3) / 2.0 + 0.22}]
}


# ------------------------------------------------------------------------------
# Small devices in columns
# ------------------------------------------------------------------------------
# A column is an NMOS and a PMOS on one gate line, or a PMOS alone. The
# direction dir is -1 where the outer finger is on the left, 1 where it is on
# the right. A finger at a rail runs into it. A finger pin is a via moved
# 0.1 um away from the gate contact, and the gate pin sits 0.6 um outward of
# the gate line, so the pins of one column keep Metal2 spacing.

# Rows: device centres, rail lines, gate pin height and the side of the gate
# contacts, for the latch band L and the gating band G.
array set row {
    L,n 28.1  L,p 31.0  L,gate 29.55  L,nrail 27.0  L,prail 32.6
    L,nside top  L,pside bottom
    G,n 36.8  G,p 34.4  G,gate 35.75  G,nrail 37.7  G,prail 32.9
    G,nside bottom  G,pside top
}

# Channel heights from the rows, by device and gate contact side
# Each PMOS channel sits 0.065 um from its row toward its gate contact, and
# each NMOS channel under 0.3 um wide 0.035 um or 0.04 um away from it, where
# the cells' boxes first placed them. They keep those places so that the
# drawn comparator does not change.
array set channel {
    nmos,top 0          nmos,bottom 0
    pmos,top 0.065      pmos,bottom -0.065
    narrow,top -0.035   narrow,bottom 0.04
}

# Draws one device and returns the pins of its outer and inner fingers.
# A net of "rail" runs the finger into its rail, "-" leaves it bare.
proc device {band type name x dir w outer inner} {
    global row channel
    set t [string index $type 0]
    set y $row($band,$t)
    set side $row($band,${t}side)
    set kind [expr {$t eq "n" && $w < 0.3 ? "narrow" : $type}]
    fet lv_$type $name $w 0.13 $x [expr {$y + $channel($kind,$side)}] $side
    set f [finger $w 0.13]
    set shift [expr {$side eq "top" ? -0.1 : 0.1}]
    set pins {}
    foreach net [list $outer $inner] fx [list [expr {$x + $dir * $f}] [expr {$x - $dir * $f}]] {
        if {$net eq "rail"} {
            rect metal1 [expr {$fx - 0.13}] $y [expr {$fx + 0.13}] $row($band,${t}rail)
            lappend pins {}
        } elseif {$net eq "-"} {
            lappend pins {}
        } else {
            via1 $fx [expr {$y + $shift}]
            lappend pins [list $fx [expr {$y + $shift}]]
        }
    }
    return $pins
}

# Joins the gate contacts of a column and draws its gate pin. A width of 0
# means no NMOS. Returns the pin.
proc gate {band x dir wn wp} {
    global row
    set up [expr {$row($band,nside) eq "top" ? 1 : -1}]
    set yn [expr {$wn == 0 ? $row($band,gate) : $row($band,n) + $up * [contact $wn]}]
    set yp [expr {$row($band,p) - $up * [contact $wp]}]
    rect metal1 [expr {$x - 0.13}] $yn [expr {$x + 0.13}] $yp
    set pin [expr {$x + $dir * 0.6}]
    set y $row($band,gate)
    rect metal1 $pin [expr {$y - 0.1}] $x [expr {$y + 0.1}]
    via1 $pin $y
    return [list $pin $y]
}

# Pin coordinates
proc px {pin} { return [lindex $pin 0] }
proc py {pin} { return [lindex $pin 1] }

# A Metal2 line from a pin to height y, with a via to a Metal3 track there.
proc drop {pin y} {
    wire metal2 [px $pin] [py $pin] [px $pin] $y
    via2 [px $pin] $y
}

# ------------------------------------------------------------------------------
# Integration capacitors
# ------------------------------------------------------------------------------

# Capacitors, mirrored
# Their Metal5 stops 0.11 um above the bottom edge, half the Metal5 spacing,
# so that any block may abut there.
foreach {name x} {xcl 6.5 xcr 19.5} {
    box values 0 0 0 0
    magic::gencell sg13g2::cap_cmim $name w 10.6 l 10.6
    select cell $name
    centre $x 6.01
    select clear
}

# Bottom plates joined into one vss sheet
rect metal5 0 0.11 $width 11.91

# Top plates up to the drain risers
# Each plate leaves by a TopMetal1 tab to a Metal5 island clear of the sheet.
set riser(left) 8.8
set riser(right) [expr {$width - 8.8}]
foreach side {left right} {
    set x $riser($side)
    rect metal6 [expr {$x - 0.82}] 10.5 [expr {$x + 0.82}] 13.52
    square via5 $x 12.7 0.31
    square metal5 $x 12.7 0.45
    stack riser_$side $x 12.7 metal4 metal5
}

# ------------------------------------------------------------------------------
# Tail
# ------------------------------------------------------------------------------

# Tail device, its gate contact below
fet lv_nmos xmt 0.7 1.5 $middle 14.3 bottom
# Gate from both sides, source to the vss trunk on the left
# A vss line on the right, tied by its substrate tap, mirrors the source line.
rect metal1 10.85 13.56 15.15 13.76
via1 11.0 13.66
via1 15.0 13.66
rect metal1 0.15 14.2 [expr {$middle - 0.81}] 14.4
rect metal1 14.3 14.2 [expr {$width - 0.15}] 14.4
# Drain up to the tail line
rect metal1 [expr {$middle + 0.81}] 14.3 [expr {$middle + 1.07}] 15.45

# ------------------------------------------------------------------------------
# Input quad
# ------------------------------------------------------------------------------

# Fingers in a row, XM1A XM2A XM2B XM1B, each 9 um by 0.4 um
set quad {xm1a 10.0 xm2a 12.0 xm2b 14.0 xm1b 16.0}
foreach {name x} $quad {
    fet lv_nmos $name 9 0.4 $x 21.0 both
}

# Plates joining neighbouring fingers
# The fingers from left to right are left_drain and tail, tail and
# right_drain, right_drain and tail, tail and left_drain.
foreach x1 {10.26 12.26 14.26} {
    rect metal1 $x1 16.57 [expr {$x1 + 1.48}] 25.43
}

# Tail line under the quad
rect metal1 10.9 15.3 11.1 16.6
rect metal1 14.9 15.3 15.1 16.6
rect metal1 10.9 15.15 15.1 15.45

# Gate lines, inp above and inn below, each across all four fingers
foreach x {10.0 12.0 14.0 16.0} {
    rect metal1 [expr {$x - 0.18}] 25.64 [expr {$x + 0.18}] 26.25
    rect metal1 [expr {$x - 0.18}] 15.75 [expr {$x + 0.18}] 16.36
}
foreach x {10.0 16.0} { via1 $x 26.1 }
foreach x {12.0 14.0} { via1 $x 15.9 }
rect metal2 9.85 26.0 16.15 26.2
rect metal2 9.85 15.8 16.15 16.0

# Inputs on Metal4 along the middle
via2 $middle 26.1
via3 $middle 26.1
via2 $middle 15.9
via3 $middle 15.9
# Each stops short of its edge, where the strip joins it to the sampler.
set top 38.3
rect metal4 [expr {$middle - 0.1}] 26.1 [expr {$middle + 0.1}] [expr {$top - $track_end}]
rect metal4 [expr {$middle - 0.1}] $track_end [expr {$middle + 0.1}] 15.9

# Drain lines to the risers, each 7.6 um long
# left_drain takes the outer fingers near the inp line, right_drain the plate
# in the middle near the inn line, each 1.1 um from its input.
via1 9.61 25.0
via1 16.39 25.0
rect metal2 $riser(left) 24.9 16.39 25.1
via1 $middle 17.0
rect metal2 9.61 16.9 $riser(right) 17.1
foreach {side y} {left 25.0 right 17.0} {
    via2 $riser($side) $y
    via3 $riser($side) $y
}

# ------------------------------------------------------------------------------
# Rails and wells
# ------------------------------------------------------------------------------

set vssl 26.85
set vdd 32.75
set vssg 37.85
foreach y [list $vssl $vdd $vssg] {
    rect metal1 0.15 [expr {$y - 0.25}] [expr {$width - 0.15}] [expr {$y + 0.25}]
}
rect nwell 0 29.7 $width 35.4

# Substrate taps under the vss rails and beside the tail, well taps under vdd
proc tap {diffusion contact x y} {
    square $diffusion $x $y 0.25
    square $contact $x $y 0.08
    square metal1 $x $y 0.2
}
foreach x {2.0 4.0 13.0 22.0 24.0} {
    tap psd psc $x $vssl
    tap psd psc $x $vssg
    tap nsd nsc $x $vdd
}
tap psd psc 1.0 14.3
tap psd psc 25.0 14.3

# ------------------------------------------------------------------------------
# Tracks of the readout strip
# ------------------------------------------------------------------------------

# Column, references and vcm pass through
foreach net {col vrefp vrefn vcm} {
    track $net $track_end [expr {$top - $track_end}]
}

# vss to the capacitor sheet, the tail's source and both rails
# It alone runs from edge to edge, where it sets the block's outline and
# meets its neighbours by abutment. The tail's stack sits above its source
# line, where its Metal2 keeps clear of evaluate, and the upper rail's sits
# 0.1 um low, where its Metal2 keeps 0.11 um from the top edge.
track vss 0 $top
square via4 1.8 11.6 0.1
square metal1 1.8 14.6 0.2
stack vss_tail 1.8 14.6 metal1 metal4
stack vss_latch 1.8 $vssl metal1 metal4
stack vss_gating 1.8 [expr {$vssg - 0.1}] metal1 metal4

# vdd_lv to its rail, by a stub below the evaluate track
track vdd_lv $track_end [expr {$top - $track_end}]
rect metal1 2.35 31.85 2.65 $vdd
stack vdd_latch 2.5 32.0 metal1 metal4

# Mirror images of the Metal4 tracks, on vss through the capacitor sheet
# The tracks shield the left evaluate trunk from the left drain riser and
# couple to the left latch node, so the right side carries the same metal
# to keep the offset.
foreach net {vss vdd_lv vrefp vrefn vcm} {
    lassign $track($net) layer x w
    set x [expr {$width - $x}]
    rect metal4 [expr {$x - $w / 2.0}] $track_end [expr {$x + $w / 2.0}] [expr {$top - $track_end}]
    square via4 $x 11.6 0.1
}

# ------------------------------------------------------------------------------
# Latch band
# ------------------------------------------------------------------------------

# Latch, precharge and output inverter of each side, mirrored
foreach {side dir} {left -1 right 1} {
    if {$side eq "left"} {
        lassign {xm3 xm5 xp1 xp3 xnil xpil left left_drain set} m3 m5 p1 p3 ni pi us drain out
    } else {
        lassign {xm4 xm6 xp2 xp4 xnir xpir right right_drain reset} m3 m5 p1 p3 ni pi us drain out
    }
    foreach k {1 2 3 4} d {1.4 3.4 5.4 7.4} {
        set c($k) [expr {$middle + $dir * $d}]
    }
    # Devices, from the middle outward
    lassign [device L nmos $m3 $c(1) $dir 1 $drain $us] latch_drain latch_n($side)
    lassign [device L pmos $m5 $c(1) $dir 1 rail $us] - latch_p($side)
    lassign [device L pmos $p1 $c(2) $dir 0.5 rail $us] - precharge($side)
    lassign [device L pmos $p3 $c(3) $dir 1 rail $drain] - precharge_drain
    lassign [device L nmos $ni $c(4) $dir 0.15 rail $out] - out_n
    lassign [device L pmos $pi $c(4) $dir 0.3 rail $out] - out_p($side)
    set cross($side) [gate L $c(1) $dir 1 1]
    set charge2 [gate L $c(2) $dir 0 0.5]
    set charge3 [gate L $c(3) $dir 0 1]
    set sense [gate L $c(4) $dir 0.15 0.3]

    # Latch node, up to its own track
    wire metal2 [px $latch_n($side)] [py $latch_n($side)] [px $latch_n($side)] 31.8
    via2 [px $latch_n($side)] 31.8
    drop $precharge($side) 31.8
    drop $sense 31.8
    rect metal3 [px $sense] 31.7 [px $latch_n($side)] 31.9

    # Drain node, down from the latch and the precharge to the riser
    drop $latch_drain 27.3
    drop $precharge_drain 27.3
    rect metal3 [px $latch_drain] 27.2 [px $precharge_drain] 27.4
    via3 $riser($side) 27.3
    rect metal4 [expr {$riser($side) - 0.1}] 12.7 [expr {$riser($side) + 0.1}] 27.3

    # Output inverter to the SR latch track
    wire metal2 [px $out_n] [py $out_n] [px $out_n] 33.5
    via2 [px $out_n] 33.5
    set sr_track($side) [px $out_n]

    # Precharge gates up to the evaluate track
    drop $charge2 $vdd
    drop $charge3 $vdd
}

# Cross coupling
# Each latch node reaches the other side's gate pin on its own track.
foreach {side other y} {left right 29.0 right left 30.1} {
    via2 [px $latch_n($side)] $y
    drop $cross($other) $y
    rect metal3 [px $latch_n($side)] [expr {$y - 0.1}] [px $cross($other)] [expr {$y + 0.1}]
}

# Dummy on the left node's gate pin
# The right node's pin climbs to its track past the precharge gate beside it,
# and this stub, trimmed on the extracted netlist, gives the left node's pin
# the same coupling to evaluate.
rect metal2 [expr {[px $cross(right)] - 0.1}] [py $cross(right)] [expr {[px $cross(right)] + 0.1}] 29.85

# Shields above and below the crossing
# The two crossing tracks sit at different heights, so vss lines 0.65 um
# outside each keep evaluate and the drain tracks off them alike.
foreach y {28.35 30.75} {
    rect metal3 10.9 [expr {$y - 0.1}] 15.1 [expr {$y + 0.1}]
    foreach x {12.5 13.5} { via2 $x $y }
}
foreach x {12.5 13.5} {
    via1 $x $vssl
    rect metal2 [expr {$x - 0.1}] $vssl [expr {$x + 0.1}] 30.75
}

# Evaluate track over the vdd rail, and trunks down both edges to the tail
# The track and trunks are mirrored, so that evaluate couples alike into the
# two latch nodes and the two drain nodes.
rect metal3 1.2 [expr {$vdd - 0.1}] 24.8 [expr {$vdd + 0.1}]
foreach x {1.2 24.8} {
    via3 $x $vdd
    rect metal4 [expr {$x - 0.1}] 13.66 [expr {$x + 0.1}] $vdd
    via3 $x 13.66
    via2 $x 13.66
}
rect metal2 1.2 13.56 11.0 13.76
rect metal2 15.0 13.56 24.8 13.76

# ------------------------------------------------------------------------------
# Gating band
# ------------------------------------------------------------------------------

# Enable inverter, NOR of CLK and disable, and the two buffer stages
# The enable inverter sits 0.2 um right of the column pitch, so that its gate
# pin keeps Metal2 spacing from the column track.
lassign [device G nmos xne 1.8 -1 0.15 rail disable] - disable_n
lassign [device G pmos xpe 1.8 -1 0.3 rail disable] - disable_p
lassign [device G nmos xng2 3.6 -1 0.15 rail early] - early_n2
lassign [device G pmos xpg1 3.6 -1 0.6 rail -] - -
lassign [device G nmos xng1 5.6 -1 0.15 rail early] - early_n1
lassign [device G pmos xpg2 5.6 -1 0.6 - early] - early_p
lassign [device G nmos xnb1 7.6 -1 0.3 rail first] - first_n
lassign [device G pmos xpb1 7.6 -1 0.6 rail first] - first_p
lassign [device G nmos xnb2 9.6 -1 0.6 rail evaluate] - evaluate_n
lassign [device G pmos xpb2 9.6 -1 1.2 rail evaluate] - evaluate_p
set enable [gate G 1.8 -1 0.15 0.3]
set disable [gate G 3.6 -1 0.15 0.6]
set clock [gate G 5.6 -1 0.15 0.6]
set early [gate G 7.6 -1 0.3 0.6]
set first [gate G 9.6 -1 0.6 1.2]

# Series node of the NOR pull-up
rect metal1 3.855 34.3 5.345 34.5

# Gating nets
wire metal2 [px $disable_p] [py $disable_p] [px $disable_p] [py $disable_n]
wire metal2 [px $disable_p] [py $disable] [px $disable] [py $disable]
wire metal2 [px $early_p] [py $early_p] [px $early_p] [py $early_n1]
wire metal2 [px $early_n2] [py $early_n2] [px $early_n1] [py $early_n1]
wire metal2 [px $early_p] [py $early] [px $early] [py $early]
wire metal2 [px $first_p] [py $first_p] [px $first_p] [py $first_n]
wire metal2 [px $first_p] [py $first] [px $first] [py $first]
wire metal2 [px $evaluate_p] $vdd [px $evaluate_p] [py $evaluate_n]
via2 [px $evaluate_p] $vdd

# SR latch, the set half and then the reset half
lassign [device G nmos xns1 14.4 -1 0.3 rail outn] - outn_n1
lassign [device G pmos xps1 14.4 -1 0.6 rail -] - -
lassign [device G nmos xns2 16.4 -1 0.3 rail outn] - outn_n2
lassign [device G pmos xps2 16.4 -1 0.6 - outn] - outn_p
lassign [device G nmos xnr1 18.6 -1 0.3 rail outp] - outp_n1
lassign [device G pmos xpr1 18.6 -1 0.6 rail -] - -
lassign [device G nmos xnr2 20.6 -1 0.3 rail outp] - outp_n2
lassign [device G pmos xpr2 20.6 -1 0.6 - outp] - outp_p
set set_gate [gate G 14.4 -1 0.3 0.6]
set outp_gate [gate G 16.4 -1 0.3 0.6]
set reset_gate [gate G 18.6 -1 0.3 0.6]
set outn_gate [gate G 20.6 -1 0.3 0.6]

# Series nodes of the NOR pull-ups
rect metal1 14.655 34.3 16.145 34.5
rect metal1 18.855 34.3 20.345 34.5

# Outputs
foreach {net} {outn outp} {
    set p [set ${net}_p]
    set n1 [set ${net}_n1]
    wire metal2 [px $p] [py $p] [px $p] [py $n1]
    wire metal2 [px $n1] [py $n1] [px $p] [py $n1]
}

# Set and reset from the output inverters
foreach {side pin} [list left $set_gate right $reset_gate] {
    drop $pin 33.5
    rect metal3 [expr {min([px $pin], $sr_track($side))}] 33.4 [expr {max([px $pin], $sr_track($side))}] 33.6
}

# Cross coupling of the SR latch
foreach {net pin y} [list outp $outp_gate 35.2 outn $outn_gate 36.3] {
    set p [set ${net}_p]
    via2 [px $p] $y
    drop $pin $y
    rect metal3 [expr {min([px $pin], [px $p])}] [expr {$y - 0.1}] [expr {max([px $pin], [px $p])}] [expr {$y + 0.1}]
}

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

proc port {name layer x y} {
    square $layer $x $y 0.1
    box values ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
}
port inp metal4 $middle [expr {$top - 0.5}]
port inn metal4 $middle 0.5
square metal2 [px $clock] [py $clock] 0.2
square metal2 [px $enable] [py $enable] 0.2
port clk metal2 [px $clock] [py $clock]
port enable metal2 [px $enable] [py $enable]
port outp metal2 [px $outp_p] 35.6
port outn metal2 [px $outn_p] 35.6
port vdd_lv metal1 24.5 $vdd
port vss metal1 24.5 $vssl

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

file mkdir [file dirname $output]
gds write $output
quit -noprompt
