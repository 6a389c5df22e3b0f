# ==============================================================================
# test_capacitors.tcl  Tests of the strip's CDAC and sampler capacitor reader
# ==============================================================================

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. tools capacitors.tcl]

proc text {name} {
    set channel [open [file join $::here cases $name] r]
    set text [read $channel]
    close $channel
    return $text
}

# Lines of a case after its title
proc case {name} {
    return [lrange [split [text $name] "\n"] 1 end]
}

# Each side's sum of wires by element in fF, and its kit capacitors
proc summary {name} {
    set found [capacitors::of [capacitors::flatten [text $name] filcount_readout]]
    set result {}
    foreach side {p n} {
        set wires [dict create]
        set units {}
        foreach capacitor $found {
            lassign $capacitor key element model parameters
            if {$key ne $side} continue
            if {$model eq "C"} {
                set sum [expr {[dict exists $wires $element] ? [dict get $wires $element] : 0.0}]
                dict set wires $element [expr {$sum + [lindex $parameters 0] * 1e15}]
            } else {
                lappend units $element
            }
        }
        set rounded {}
        foreach element [lsort [dict keys $wires]] {
            lappend rounded $element [format %.3f [dict get $wires $element]]
        }
        lappend result $side $rounded [lsort $units]
    }
    return $result
}

# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

# The hold wire to LSB plate 3 is no part of element d3, which lies on the
# LSB side, so it joins the top-plate load, as does the wire from hold_p to
# hold_n on both sides. The comparator's own capacitor is left out.
set strip [list \
    p {d12 0.740 parasitic 12.500 sample 1.810 top 1.820} {bridge d13 d4 dummy sample} \
    n {d12 0.740 parasitic 12.500 sample 1.900 top 2.320} {bridge d13 d4 dummy sample}]

test flat {elements of an extracted strip} -body {
    summary capacitors_flat.spice
} -result $strip

test hierarchical {a schematic strip reads as the extracted one} -body {
    summary capacitors_hierarchical.spice
} -result $strip

test inner_nets {inner nets take the instance's prefix, ports its nets} -body {
    join [lsearch -all -inline [capacitors::flatten [text capacitors_hierarchical.spice] filcount_readout] *xdacn.xc*] "\n"
} -result {x.xdacn.xcb xdacn_lsbside hold_n cap_cmim w=5.88u l=5.89u
x.xdacn.xcd xdacn_lsbside vrefn cap_cmim w=4u l=4u
x.xdacn.xc13_0 hold_n xdacn_plate13 cap_cmim w=5.66u l=5.66u
x.xdacn.xc4_0 xdacn_lsbside xdacn_plate4 cap_cmim w=4u l=4u}

# ------------------------------------------------------------------------------
# Both orders of the nets
# ------------------------------------------------------------------------------

test plate_orders {a plate named first or second joins its element} -body {
    list [capacitors::element p xdacp_plate12 hold_p 1] [capacitors::element p hold_p xdacp_plate12 1] \
         [capacitors::element n xdacn_plate7 hold_n 1] [capacitors::element n hold_n xdacn_plate7 1]
} -result {d12 d12 d7 d7}

test lsb_plate_on_hold {an LSB plate on the hold node is top-plate load} -body {
    list [capacitors::element p hold_p xdacp_plate3 1] [capacitors::element p xdacp_plate3 hold_p 1]
} -result {top top}

test msb_plate_on_lsb_side {an MSB plate on the LSB side is parasitic} -body {
    list [capacitors::element n xdacn_lsbside xdacn_plate9 1] [capacitors::element n xdacn_plate9 xdacn_lsbside 1]
} -result {parasitic parasitic}

test other_side {the other side's plate is no element of this side} -body {
    list [capacitors::element n hold_p xdacp_plate7 0] [capacitors::element p col hold_n 1]
} -result {{} {}}

test hold_to_hold {a wire between the hold nodes is top-plate load of both} -body {
    list [capacitors::element p hold_n hold_p 1] [capacitors::element n hold_n hold_p 1]
} -result {top top}

# ------------------------------------------------------------------------------
# Missing and garbled input
# ------------------------------------------------------------------------------

test unknown_unit {a kit capacitor that no element joins fails} -body {
    capacitors::of [case capacitors_unknown.spice]
} -returnCodes error -match glob -result {*which no element does*}

test garbled_value {a wire whose value is no number fails} -body {
    capacitors::of [case capacitors_garbled.spice]
} -returnCodes error -match glob -result {*has no value*}

test cut_value {a wire with no value fails} -body {
    capacitors::of [case capacitors_cut.spice]
} -returnCodes error -match glob -result {*has no value*}

test one_side {a strip with no N side fails} -body {
    capacitors::of {{X1 hold_p xdacp_plate13 cap_cmim l=5.66u w=5.66u}}
} -returnCodes error -match glob -result {*side n has no capacitor*}

test empty {a strip with no capacitor fails} -body {
    capacitors::of {}
} -returnCodes error -match glob -result {*side p has no capacitor*}

test no_strip {a netlist without the strip fails} -body {
    capacitors::flatten [text capacitors_flat.spice] filcount_column
} -returnCodes error -match glob -result {*no subcircuit filcount_column*}

test short_instance {an instance short of its subcircuit's ports fails} -body {
    capacitors::flatten ".subckt a x y\nC1 x y 1e-15\n.ends a\n.subckt top p\nX1 p a\n.ends top\n" top
} -returnCodes error -match glob -result {*places a with 1 nets for its 2 ports*}

cleanupTests
