# ==============================================================================
# test_wiring.tcl  Tests of the strip's wiring figures
# ==============================================================================

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. tools wiring.tcl]
set post [file join $here .. tools hold_figures.tcl]

proc case {name} {
    return [file join $::here cases $name]
}

proc text {name} {
    set channel [open [case $name] r]
    set text [read $channel]
    close $channel
    return $text
}

proc wires {name} {
    return [wiring::of [text $name] filcount_readout]
}

proc plates {name} {
    return [wiring::plates [text $name] filcount_readout]
}

# Figures of the post on one case, as a dict
proc figures {name} {
    set figures {}
    foreach {- key value} [regexp -all -inline -line {^(\S+) = (\S+)$} [exec tclsh $::post [case $name]]] {
        dict set figures $key $value
    }
    return $figures
}

# ------------------------------------------------------------------------------
# Values
# ------------------------------------------------------------------------------

test plain {a value in farads} -body {
    wiring::farads 3e-17
} -result 3e-17

test suffix {a value with its femto suffix} -body {
    format %.3g [wiring::farads 0.02f]
} -result 2e-17

test not_a_value {a value that is no number} -body {
    wiring::farads 12x
} -returnCodes error -match glob -result {*'12x' is not a capacitance*}

# ------------------------------------------------------------------------------
# Sums
# ------------------------------------------------------------------------------

# Two wires in either order, the bridge device and the other subcircuit left out
test between {hold_p to its LSB side} -body {
    format %.4f [expr {[wiring::between [wires wiring_strip.spice] hold_p xdacp_lsbside] * 1e15}]
} -result 0.8000

test between_swapped {the same pair named the other way round} -body {
    format %.4f [expr {[wiring::between [wires wiring_strip.spice] xdacp_lsbside hold_p] * 1e15}]
} -result 0.8000

test total {every wire of hold_p, a continued line included for hold_n} -body {
    list [format %.2f [expr {[wiring::total [wires wiring_strip.spice] hold_p] * 1e15}]] \
         [format %.2f [expr {[wiring::total [wires wiring_strip.spice] hold_n] * 1e15}]]
} -result {13.50 13.55}

test plate {bridge size with its keys in either order} -body {
    set plates [plates wiring_strip.spice]
    list [wiring::plate $plates hold_p xdacp_lsbside] [wiring::plate $plates xdacn_lsbside hold_n]
} -result {{5.88 5.89} {5.88 5.89}}

test no_plate {no kit capacitor between two nets} -body {
    wiring::plate [plates wiring_strip.spice] hold_p hold_n
} -returnCodes error -match glob -result {*0 kit capacitors between hold_p and hold_n*}

test sizeless {a kit capacitor without its length} -body {
    plates wiring_sizeless.spice
} -returnCodes error -match glob -result {*has no l in um*}

test missing_net {a net with no wire} -body {
    wiring::between [wires wiring_renamed.spice] hold_n xdacn_lsbside
} -returnCodes error -match glob -result {*no wire on net xdacn_lsbside*}

test missing_cell {a netlist without the strip} -body {
    wiring::of ".subckt other a b\nC0 a b 1e-15\n.ends other\n" filcount_readout
} -returnCodes error -match glob -result {*no subcircuit filcount_readout*}

test garbled {a wire whose value is no number} -body {
    wires wiring_garbled.spice
} -returnCodes error -match glob -result {*'12x' is not a capacitance*}

# ------------------------------------------------------------------------------
# Post of the hold bench
# ------------------------------------------------------------------------------

# The bridge edge is 0.7 fF times 28.34 over 27.44 um, 0.72296 fF.
test worse_n {the N side is the worse} -body {
    set figures [figures wiring_strip.spice]
    list [dict get $figures hold_p_bridge_edge_ff] [dict get $figures hold_p_lsb_coupling_ff] \
         [dict get $figures hold_n_lsb_coupling_ff] [dict get $figures hold_lsb_coupling_ff] \
         [dict get $figures column_wiring_ff]
} -result {0.7230 0.0770 0.1270 0.1270 122.000}

test worse_p {the P side is the worse} -body {
    set figures [figures wiring_strip_p_worse.spice]
    list [dict get $figures hold_p_lsb_coupling_ff] [dict get $figures hold_n_lsb_coupling_ff] \
         [dict get $figures hold_lsb_coupling_ff]
} -result {0.1770 0.0270 0.1770}

test post_renamed {a renamed net fails the post} -body {
    exec tclsh $post [case wiring_renamed.spice]
} -returnCodes error -match glob -result {*no wire on net xdacn_lsbside*}

test post_missing {a netlist that is not there} -body {
    exec tclsh $post [case wiring_absent.spice]
} -returnCodes error -match glob -result {*hold_figures*}

cleanupTests
