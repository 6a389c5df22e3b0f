# ==============================================================================
# test_capacitors.tcl  Tests of the CDAC and sampler capacitor reader
# ==============================================================================

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. tools capacitors.tcl]

proc case {name} {
    set channel [open [file join $::here cases $name] r]
    set lines [lrange [split [read $channel] "\n"] 1 end]
    close $channel
    return $lines
}

# Sum of each element's wires in fF, and the kit capacitors by element
proc summary {cell name} {
    set wires [dict create]
    set units {}
    foreach capacitor [capacitors::of $cell [case $name]] {
        lassign $capacitor element model parameters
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
    return [list $rounded [lsort $units]]
}

# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

# The hold wire to LSB plate 3 is no part of element d3, which lies on the
# LSB side, so it joins the top-plate load. The wire to VREFN is parasitic.
test cdac {elements of a drawn CDAC side} -body {
    summary filcount_cdac capacitors_cdac.spice
} -result {{d12 0.740 d4 0.530 parasitic 12.540 top 1.720} {bridge d13 d4 dummy}}

test sampler {a drawn sampler side} -body {
    summary filcount_cds capacitors_cds.spice
} -result {{sample 1.810} sample}

# ------------------------------------------------------------------------------
# Both orders of the nets
# ------------------------------------------------------------------------------

test plate_first {a plate named first joins its element} -body {
    capacitors::element filcount_cdac plate12 hold 1
} -result d12

test plate_second {a plate named second joins its element} -body {
    capacitors::element filcount_cdac hold plate12 1
} -result d12

test lsb_plate_on_hold {an LSB plate on the hold node is top-plate load} -body {
    list [capacitors::element filcount_cdac hold plate3 1] [capacitors::element filcount_cdac plate3 hold 1]
} -result {top top}

test msb_plate_on_lsb_side {an MSB plate on the LSB side is parasitic} -body {
    list [capacitors::element filcount_cdac lsbside plate9 1] [capacitors::element filcount_cdac plate9 lsbside 1]
} -result {parasitic parasitic}

# ------------------------------------------------------------------------------
# Missing and garbled input
# ------------------------------------------------------------------------------

test unknown_unit {a kit capacitor that no element joins fails} -body {
    capacitors::of filcount_cdac [case capacitors_unknown.spice]
} -returnCodes error -match glob -result {*which no element does*}

test garbled_value {a wire whose value is no number fails} -body {
    capacitors::of filcount_cdac [case capacitors_garbled.spice]
} -returnCodes error -match glob -result {*has no value*}

test cut_value {a wire with no value fails} -body {
    capacitors::of filcount_cdac [case capacitors_cut.spice]
} -returnCodes error -match glob -result {*has no value*}

test empty {a cell with no capacitor fails} -body {
    capacitors::of filcount_cdac {}
} -returnCodes error -match glob -result {*has no capacitor*}

cleanupTests
