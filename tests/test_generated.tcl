# ==============================================================================
# test_generated.tcl  Committed generated files equal their generator's output
# ==============================================================================

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]

proc contents {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc generated {generator output args} {
    set text [exec tclsh [file join $::root tools $generator] {*}$args]
    return [string equal "$text\n" [contents [file join $::root $output]]]
}

test cdac_netlist {the CDAC netlist is the generator's output} -body {
    generated cdac_netlist.tcl spice/filcount_cdac.spice
} -result 1

test cdac_deck {the CDAC block deck is the generator's output} -body {
    generated cdac_deck.tcl benches/cdac.sp
} -result 1

test cdac_readout_deck {the CDAC deck of the strip is the generator's output} -body {
    generated cdac_deck.tcl benches/cdac_readout.sp readout
} -result 1

test comparator_deck {the comparator block deck is the generator's output} -body {
    generated comparator_deck.tcl benches/comparator.sp
} -result 1

test comparator_readout_deck {the comparator deck of the strip is the generator's output} -body {
    generated comparator_deck.tcl benches/comparator_readout.sp readout
} -result 1

cleanupTests
