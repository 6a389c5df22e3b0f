# ==============================================================================
# filcount_cdac.tcl  Draws one side's split CDAC with its drivers
# ==============================================================================
# The block fits the 26 um readout strip, the pitch of two pixel columns, with
# its arrays centred at x = 13 um. As drawn it is 21.3 um wide. The MSB array
# sits above the bridge and the LSB array below it, each two units abreast
# with a row of dummies at both ends. The drivers stand in a column on the left.
#
# Each array carries one TopMetal1 sheet over all its units, the hold node
# over the MSB array and the LSB-side node over the LSB array, so that every
# unit sees the same plate above it. Each bottom plate drops to its element's
# Metal3 line, which runs under the column of units. A line of each element
# runs under each column, and a Metal2 jumper from the element's switches
# joins the two lines under the plates.
#
# The sheet sees the lines through every gap between plates, the same length
# of line for an element of one unit as for one of four. Metal4 strips on VSS
# under every gap shield the lines, so no element gains weight from its line.
#
# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/filcount_cdac.tcl
# It writes build/layout/filcount_cdac.gds.

set output build/layout/filcount_cdac.gds

# Bridge, sized on the extracted strip
# There the LSB side carries 13.0 fF to steady nets, 0.8 fF to the hold node
# and 0.5 fF to each unit's bottom plate. This size keeps the major
# transitions within 0.051 LSB at every corner, and each 0.01 um of length
# moves them by about 0.05 LSB.
set bridge_w 5.88
set bridge_l 5.90

drc off
source layout/draw.tcl

# ------------------------------------------------------------------------------
# Drawing helpers, all in microns
# ------------------------------------------------------------------------------

# Via3 and Via4 sit inside a line and a plate that both carry them.
proc via3 {x y} {
    square via3 $x $y 0.1
}

proc via4 {x y} {
    square via4 $x $y 0.1
}

# A bottom plate down to its line, past the shield level.
proc drop {x y} {
    square metal4 $x $y 0.2
    square via4 $x $y 0.1
    square via3 $x $y 0.1
}

# TopVia1 with its Metal5 pad, under TopMetal1 drawn apart.
proc via5 {x y} {
    square metal5 $x $y 0.5
    square via5 $x $y 0.31
}

# Pads of each device from the point it is drawn at, as the gate pad's height
# and the source and drain pads' offset in x and height. Its channel lies
# level with its source and drain pads.
array set pads {
    lv_nmos,0.15 {0.235 0.285 -0.135}
    lv_nmos,0.3  {0.275 0.255 -0.095}
    lv_nmos,0.6  {0.425 0.255 -0.095}
    lv_pmos,0.3  {0.275 0.255 -0.095}
    hv_nmos,0.3  {0.275 0.49 -0.095}
}

# Substrate tie and well tie.
proc ptap {x y} {
    square psd $x $y 0.25
    square psc $x $y 0.08
    square metal1 $x $y 0.15
}

proc ntap {x y} {
    square nsd $x $y 0.25
    square nsc $x $y 0.08
    square metal1 $x $y 0.15
}

# ------------------------------------------------------------------------------
# Floor plan
# ------------------------------------------------------------------------------

set width  26.0
set middle 13.0
set gap    0.24

# Rails on Metal2, left to right, clear of the strip's column at x = 0.55
array set rail {vss 1.1 vdd_lv 1.7 vrefp 2.3 vrefn 2.9}

# Driver devices, then one Metal2 column for each signal
set device_x 3.4
array set column {d 4.4 comp 5.0 true 5.6 plate 6.2}

# Capacitor side, plate side and pitch of the units
set lsb_size  4.0
set lsb_plate 5.2
set lsb_pitch [expr {$lsb_plate + $gap}]
set msb_size  5.66
set msb_plate 6.86
set msb_pitch [expr {$msb_plate + $gap}]

# Rows -1 and 16 of each array are dummies.
set lsb_bottom 1.0
proc lsb_y {row} {
    global lsb_bottom lsb_pitch
    return [expr {$lsb_bottom + ($row + 1) * $lsb_pitch}]
}
set lsb_top [expr {[lsb_y 16] + $lsb_plate}]

# Bridge, its plate 0.3 um above the LSB array
set bridge_plate_y [expr {$lsb_top + 0.3}]
set bridge_top [expr {$bridge_plate_y + 0.6 + $bridge_l}]
set bridge_middle [expr {$bridge_plate_y + 0.6 + $bridge_l / 2.0}]

# The hold node reaches the bridge's bottom plate by TopVia1 on a tab above
# it, 1.64 um clear of the bridge's own TopMetal1.
set tab_via [expr {$bridge_top + 2.3}]
set msb_bottom [expr {$tab_via + 0.8}]
proc msb_y {row} {
    global msb_bottom msb_pitch
    return [expr {$msb_bottom + ($row + 1) * $msb_pitch}]
}
set msb_top [expr {[msb_y 16] + $msb_plate}]
set height [expr {$msb_top + 1.0}]

# Plate x of each column
proc plate_x {array side} {
    global middle lsb_plate msb_plate gap
    set plate [expr {$array eq "lsb" ? $lsb_plate : $msb_plate}]
    if {$side eq "left"} {
        return [expr {$middle - $gap / 2.0 - $plate}]
    }
    return [expr {$middle + $gap / 2.0}]
}

# Lines under each column, outermost first
set lines(msb) {13 12 11 10 9 8 7 6 5}
set lines(lsb) {4 3 2 1 0 vrefn}
set first_line(msb) 6.4
set first_line(lsb) 8.1
proc line_x {array net side} {
    global lines first_line width
    set x [expr {$first_line($array) + 0.6 * [lsearch -exact $lines($array) $net]}]
    return [expr {$side eq "left" ? $x : $width - $x}]
}

# ------------------------------------------------------------------------------
# Placement of the units
# ------------------------------------------------------------------------------

# Thermometer and binary elements take pairs of rows {p, 15 - p} in both
# columns, so each lies symmetric about the array's centre. Rows 7 and 8 hold
# the two-unit element across the diagonal and the single units beside it.
# The last place there is a dummy in the MSB array and the unit to VREFN in
# the LSB array.
set pairs(msb) {13 9 11 7 12 8 10}
set pairs(lsb) {4 3 4 2 4 3 4}
set centre(msb) {6 5 dummy 6}
set centre(lsb) {1 0 vrefn 1}

foreach array {msb lsb} {
    for {set row 0} {$row < 16} {incr row} {
        foreach side {left right} {
            set pair [expr {min($row, 15 - $row)}]
            if {$pair < 7} {
                set place($array,$row,$side) [lindex $pairs($array) $pair]
            }
        }
    }
    lassign $centre($array) a b c d
    set place($array,7,left) $a
    set place($array,7,right) $b
    set place($array,8,left) $c
    set place($array,8,right) $d
    foreach side {left right} {
        set place($array,-1,$side) dummy
        set place($array,16,$side) dummy
    }
}

# ------------------------------------------------------------------------------
# Arrays
# ------------------------------------------------------------------------------

load filcount_cdac

# A dummy unit, drawn here with its contact at the outer side so that the
# sheet keeps clear of it. Both plates go to VSS. The contact is 2 um square
# because the kit writes Vmim cuts only on its own 0.84 um grid.
proc dummy {array x y side} {
    global lsb_size msb_size
    set size [expr {$array eq "lsb" ? $lsb_size : $msb_size}]
    set plate [expr {$size + 1.2}]
    set middle_y [expr {$y + $plate / 2.0}]
    rect metal5 $x $y [expr {$x + $plate}] [expr {$y + $plate}]
    rect mimcap [expr {$x + 0.6}] [expr {$y + 0.6}] \
        [expr {$x + 0.6 + $size}] [expr {$y + 0.6 + $size}]
    if {$side eq "left"} {
        set contact [expr {$x + 0.6 + 1.2}]
        set via [expr {$x - 0.5}]
        rect metal5 [expr {$x - 1.0}] [expr {$middle_y - 0.82}] $x [expr {$middle_y + 0.82}]
        rect metal6 [expr {$via - 0.82}] [expr {$middle_y - 1.0}] \
            [expr {$contact + 1.0}] [expr {$middle_y + 1.0}]
    } else {
        set contact [expr {$x + $plate - 0.6 - 1.2}]
        set via [expr {$x + $plate + 0.5}]
        rect metal5 [expr {$x + $plate}] [expr {$middle_y - 0.82}] \
            [expr {$x + $plate + 1.0}] [expr {$middle_y + 0.82}]
        rect metal6 [expr {$contact - 1.0}] [expr {$middle_y - 1.0}] \
            [expr {$via + 0.82}] [expr {$middle_y + 1.0}]
    }
    square mimcc $contact $middle_y 1.0
    via5 $via $middle_y
}

foreach array {msb lsb} {
    set size [expr {$array eq "lsb" ? $lsb_size : $msb_size}]
    set plate [expr {$size + 1.2}]
    for {set row -1} {$row <= 16} {incr row} {
        set y [expr {$array eq "lsb" ? [lsb_y $row] : [msb_y $row]}]
        set middle_y [expr {$y + $plate / 2.0}]
        foreach side {left right} {
            set x [plate_x $array $side]
            set element $place($array,$row,$side)
            if {$element eq "dummy"} {
                # Dummy plate down to the shield strip in its gap
                dummy $array $x $y $side
                if {$row < 0} {
                    via4 [expr {$x + $plate / 2.0}] [expr {$y + $plate - 0.19}]
                } else {
                    via4 [expr {$x + $plate / 2.0}] [expr {$y + 0.19}]
                }
                continue
            }
            # Unit capacitor, its own instance
            box values ${x}um ${y}um ${x}um ${y}um
            magic::gencell sg13g2::cap_cmim ${array}_${row}_$side w $size l $size
            # Bottom plate to its element's line
            drop [line_x $array $element $side] $middle_y
        }
    }
}

# Lines under the columns, Metal3, and shield strips on VSS, Metal4
foreach array {msb lsb} {
    if {$array eq "lsb"} {
        set plate $lsb_plate
        set y1 [lsb_y -1]
        set y2 $lsb_top
    } else {
        set plate $msb_plate
        set y1 [msb_y -1]
        set y2 $msb_top
    }
    foreach net $lines($array) {
        foreach side {left right} {
            set x [line_x $array $net $side]
            rect metal3 [expr {$x - 0.15}] [expr {$y1 + 0.5}] [expr {$x + 0.15}] [expr {$y2 - 0.5}]
        }
    }
    set left  [plate_x $array left]
    set right [expr {[plate_x $array right] + $plate}]
    for {set row -1} {$row < 16} {incr row} {
        set y [expr {($array eq "lsb" ? [lsb_y $row] : [msb_y $row]) + $plate + $gap / 2.0}]
        rect metal4 $left [expr {$y - 0.5}] $right [expr {$y + 0.5}]
    }
    rect metal4 [expr {$middle - 0.5}] $y1 [expr {$middle + 0.5}] $y2
}

# ------------------------------------------------------------------------------
# Top plates
# ------------------------------------------------------------------------------

# Hold sheet over the MSB array, ending in the gap to each dummy row
set left  [plate_x msb left]
set right [expr {[plate_x msb right] + $msb_plate}]
set sheet_bottom [expr {[msb_y 0] - $gap / 2.0}]
set sheet_top    [expr {[msb_y 15] + $msb_plate + $gap / 2.0}]
rect metal6 $left $sheet_bottom $right $sheet_top

# Opening around the centre dummy's contact, 1.64 um clear of it
set centre_y [expr {[msb_y 8] + $msb_plate / 2.0}]
set opening [expr {$left + 0.6 + 2.2 + 1.64}]
box values ${left}um [expr {$centre_y - 2.64}]um ${opening}um [expr {$centre_y + 2.64}]um
erase metal6
dummy msb $left [msb_y 8] left

# Hold down to the bridge's bottom plate, and up to its track at the edge
rect metal6 12.0 [expr {$tab_via - 0.82}] 14.0 $sheet_bottom
rect metal6 12.0 $sheet_top 14.0 [expr {$height - $track_end}]

# LSB-side sheet over the LSB array, and up to the bridge's top plate
set left  [plate_x lsb left]
set right [expr {[plate_x lsb right] + $lsb_plate}]
set sheet_bottom [expr {[lsb_y 0] - $gap / 2.0}]
set sheet_top    [expr {[lsb_y 15] + $lsb_plate + $gap / 2.0}]
rect metal6 $left $sheet_bottom $right $sheet_top
# The neck is narrower here, 1.64 um clear of the dummies' contacts.
rect metal6 12.18 $sheet_top 13.82 [expr {$bridge_plate_y + 1.0}]

# ------------------------------------------------------------------------------
# Bridge
# ------------------------------------------------------------------------------

# Its top plate is the LSB side and its bottom plate the hold node, where
# the bottom plate's own capacitance only scales the gain.
set bridge_x [expr {$middle - ($bridge_w + 1.2) / 2.0}]
box values ${bridge_x}um ${bridge_plate_y}um ${bridge_x}um ${bridge_plate_y}um
magic::gencell sg13g2::cap_cmim bridge w $bridge_w l $bridge_l

# Tab of the bottom plate with the hold node's TopVia1
rect metal5 12.5 [expr {$bridge_top + 0.5}] 13.5 [expr {$tab_via + 0.5}]
via5 $middle $tab_via

# ------------------------------------------------------------------------------
# Clamp of the LSB side
# ------------------------------------------------------------------------------

# The LSB side leaves the bridge on TopMetal1 to the left and drops to the
# clamp's drain.
set clamp_y [expr {$bridge_middle - 1.0}]
set drop_x 5.4
rect metal6 [expr {$drop_x - 0.82}] [expr {$clamp_y - 0.82}] \
    [expr {$middle - 1.0}] [expr {$clamp_y + 0.82}]
via5 $drop_x $clamp_y
stack lsbstack $drop_x $clamp_y metal1 metal5

lassign $pads(hv_nmos,0.3) gate_y pad_x pad_y
fet hv_nmos mcl 0.3 0.6 $device_x [expr {$clamp_y + $pad_y}] top
rect metal1 [expr {$device_x + $pad_x - 0.13}] [expr {$clamp_y + $pad_y - 0.1}] \
    $drop_x [expr {$clamp_y + $pad_y + 0.1}]
rect metal1 2.5 [expr {$clamp_y + $pad_y - 0.1}] \
    [expr {$device_x - $pad_x + 0.13}] [expr {$clamp_y + $pad_y + 0.1}]

# Source under the device to the vcm track
set source_y [expr {$clamp_y - 0.675}]
set source_x [lindex $track(vcm) 1]
rect metal1 2.5 [expr {$source_y - 0.1}] 2.7 [expr {$clamp_y + $pad_y}]
rect metal1 2.5 [expr {$source_y - 0.1}] $source_x [expr {$source_y + 0.1}]
stack vcmstack $source_x $source_y metal1 metal4
track vcm [expr {$source_y - 0.36}] [expr {$height - $track_end}]

# Gate over the device to the clamp track
# The gate's stack sits 1.3 um above the device, so that its Metal2 and
# Metal4 keep their spacing from the drain's stack.
set gate_top [expr {$clamp_y + 1.3}]
set gate_x [lindex $track(clamp) 1]
rect metal1 [expr {$device_x - 0.15}] [expr {$clamp_y + $gate_y - 0.08}] \
    [expr {$device_x + 0.15}] [expr {$gate_top + 0.1}]
rect metal1 $device_x [expr {$gate_top - 0.1}] $gate_x [expr {$gate_top + 0.1}]
stack clampstack $gate_x $gate_top metal1 metal4
track clamp [expr {$gate_top - 0.36}] [expr {$height - $track_end}]

# Its body tie, thick-oxide like the device
set tie_y [expr {$clamp_y - 1.2}]
rect hvpsd [expr {$device_x - 0.25}] [expr {$tie_y - 0.25}] \
    [expr {$device_x + 0.25}] [expr {$tie_y + 0.25}]
rect hvpsc [expr {$device_x - 0.08}] [expr {$tie_y - 0.08}] \
    [expr {$device_x + 0.08}] [expr {$tie_y + 0.08}]
rect metal1 $rail(vss) [expr {$tie_y - 0.1}] [expr {$device_x + 0.15}] [expr {$tie_y + 0.1}]
via1 $rail(vss) $tie_y

# ------------------------------------------------------------------------------
# Drivers
# ------------------------------------------------------------------------------

# Switch width of each element, as in the schematic
array set switch {
    13 0.6 12 0.6 11 0.6 10 0.6 9 0.6 8 0.6 7 0.6 6 0.3 5 0.15
    4 0.6 3 0.6 2 0.3 1 0.15 0 0.15
}

# A driver device with its gate contact on top, its source to a rail and its
# drain and gate to columns.
proc device {name kind w x y source drain gate} {
    global pads rail column
    lassign $pads($kind,$w) gate_y pad_x pad_y
    set sy [expr {$y + $pad_y}]
    fet $kind $name $w 0.13 $x $sy top
    # Source to its rail
    rect metal1 $rail($source) [expr {$sy - 0.08}] [expr {$x - $pad_x + 0.13}] [expr {$sy + 0.08}]
    via1 $rail($source) $sy
    # Drain to its column
    rect metal1 [expr {$x + $pad_x - 0.13}] [expr {$sy - 0.08}] $column($drain) [expr {$sy + 0.08}]
    via1 $column($drain) $sy
    # Gate to its column, the via raised clear of the drain's path
    set gy [expr {$y + $gate_y}]
    rect metal1 [expr {$x - 0.13}] [expr {$gy - 0.08}] $column($gate) [expr {$gy + 0.08}]
    via1 $column($gate) [expr {$gy + 0.1}]
}

# The two inverters and two switches of control k, with the plate jumper at
# height y.
proc driver {k y array} {
    global device_x column rail switch width
    set x $device_x
    set base [expr {$y - 1.8}]
    set w $switch($k)

    # Substrate tie
    ptap $x [expr {$base + 0.2}]
    rect metal1 $rail(vss) [expr {$base + 0.1}] $x [expr {$base + 0.3}]
    via1 $rail(vss) [expr {$base + 0.2}]

    # Switches to VREFN and VREFP
    device sn$k lv_nmos $w $x [expr {$base + 1.2}] vrefn plate comp
    device sp$k lv_nmos $w $x [expr {$base + 2.6}] vrefp plate true

    # Inverters
    device na$k lv_nmos 0.15 $x [expr {$base + 3.8}] vss comp d
    device nb$k lv_nmos 0.15 $x [expr {$base + 4.8}] vss true comp
    device pa$k lv_pmos 0.3 $x [expr {$base + 6.4}] vdd_lv comp d
    device pb$k lv_pmos 0.3 $x [expr {$base + 7.5}] vdd_lv true comp

    # Well and its tie
    rect nwell [expr {$x - 0.8}] [expr {$base + 5.75}] [expr {$x + 0.8}] [expr {$base + 9.15}]
    ntap $x [expr {$base + 8.6}]
    rect metal1 $rail(vdd_lv) [expr {$base + 8.5}] $x [expr {$base + 8.7}]
    via1 $rail(vdd_lv) [expr {$base + 8.6}]

    # Signal columns
    foreach {net y1 y2} [list \
        d     [expr {$base + 3.8}] [expr {$base + 6.8}] \
        comp  [expr {$base + 1.5}] [expr {$base + 7.9}] \
        true  [expr {$base + 2.9}] [expr {$base + 7.5}] \
        plate [expr {$base + 1.0}] [expr {$base + 2.6}]] {
        rect metal2 [expr {$column($net) - 0.15}] $y1 [expr {$column($net) + 0.15}] $y2
    }

    # Control in on Metal3 from the block's edge
    set yin [expr {$base + 5.5}]
    rect metal3 0 [expr {$yin - 0.15}] [expr {$column(d) + 0.15}] [expr {$yin + 0.15}]
    via2 $column(d) $yin
    box values 0.2um ${yin}um 0.2um ${yin}um
    label d$k c metal3

    # Plate jumper under both columns
    jumper $array $k $column(plate) $y
}

# A Metal2 jumper at height y from x to both lines of a net.
proc jumper {array net x y} {
    set far [line_x $array $net right]
    rect metal2 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$far + 0.15}] [expr {$y + 0.15}]
    via2 [line_x $array $net left] $y
    via2 $far $y
}

# From a rail over the others on Metal3, then down before the lines.
set turn 5.8
proc from_rail {net y} {
    global rail turn
    rect metal3 [expr {$rail($net) - 0.15}] [expr {$y - 0.15}] [expr {$turn + 0.15}] [expr {$y + 0.15}]
    via2 $rail($net) $y
    via2 $turn $y
}

# MSB drivers on every second row, LSB drivers on every third
foreach k {13 12 11 10 9 8 7 6 5} row {-1 1 3 5 7 9 11 13 15} {
    driver $k [expr {[msb_y $row] + $msb_plate / 2.0}] msb
}
foreach k {4 3 2 1 0} row {1 4 7 10 13} {
    driver $k [expr {[lsb_y $row] + $lsb_plate / 2.0}] lsb
}

# Line of the unit to VREFN
set y [expr {[lsb_y 16] + $lsb_plate / 2.0}]
from_rail vrefn $y
jumper lsb vrefn $turn $y

# Shields from VSS, up at the middle strip
foreach y [list [expr {[msb_y 16] + $msb_plate / 2.0}] [expr {[lsb_y -1] + $lsb_plate / 2.0}]] {
    from_rail vss $y
    rect metal2 [expr {$turn - 0.15}] [expr {$y - 0.15}] [expr {$middle + 0.15}] [expr {$y + 0.15}]
    via2 $middle $y
    square metal3 $middle $y 0.2
    via3 $middle $y
}

# Tracks of the strip
# The column passes on Metal2 and the others over the drivers on Metal4. VSS
# alone runs from edge to edge, where it sets the block's outline and meets
# its neighbours by abutment.
track vss 0 $height
foreach net {col vdd_lv vrefp vrefn} {
    track $net $track_end [expr {$height - $track_end}]
}

# Rails, each joined to its track near both ends
foreach net {vss vdd_lv vrefp vrefn} end {0.9 1.5 2.1 2.7} {
    rect metal2 [expr {$rail($net) - 0.15}] $track_end \
        [expr {$rail($net) + 0.15}] [expr {$height - $track_end}]
    set x [lindex $track($net) 1]
    foreach y [list $end [expr {$height - $end}]] {
        via2 $rail($net) $y
        rect metal3 $rail($net) [expr {$y - 0.15}] $x [expr {$y + 0.15}]
        square metal3 $x $y 0.15
        via3 $x $y
    }
}

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

proc port {name layer x y} {
    box values ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
}
foreach net {vss vdd_lv vrefp vrefn} {
    port $net metal2 $rail($net) 0.5
}
port hold metal6 $middle [expr {$height - 0.5}]
port clamp metal1 $device_x [expr {$clamp_y + 0.7}]
port vcm metal1 2.8 [expr {$clamp_y - 0.095}]

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

puts "filcount_cdac: [format %.2f $height] um high"
file mkdir [file dirname $output]
gds write $output
quit -noprompt
