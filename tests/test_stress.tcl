# ==============================================================================
# test_stress.tcl  Tests of the count bench's hv stress measure
# ==============================================================================

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set work [file join $root build tests stress]
file mkdir $work

proc contents {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# The two definitions are taken from the count bench itself.
set definitions {}
foreach line [split [contents [file join $root benches count.sp]] "\n"] {
    if {[regexp {^define (larger|stress)\(} $line]} {
        lappend definitions $line
    }
}

# Stress of one device on the case's nodes, through ngspice
proc stress {gate drain source} {
    set deck "stress test\n[contents [file join $::here cases stress_nodes.sp]]\n"
    append deck ".control\ntran 10n 2u\n[join $::definitions \n]\n"
    append deck "let figure = stress($gate, $drain, $source)\n"
    append deck "echo \"figure = \$&figure\"\n.endc\n.end\n"
    set path [file join $::work stress.sp]
    set channel [open $path w]
    puts $channel $deck
    close $channel
    set status [catch {exec ngspice -b $path 2>@1} output]
    if {![regexp -line {^figure = (\S+)$} $output -> value]} {
        error "stress: no figure: $output"
    }
    return [format %.3f $value]
}

# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

test definitions {the count bench defines both functions} -body {
    llength $definitions
} -result 2

test gate_drain {gate against a drain below ground} -body {
    stress v(g) v(d) 0
} -result 3.400

test gate_bulk {gate against the bulk alone} -body {
    stress v(g) v(g) v(g)
} -result 3.300

test source_above_gate {a source above the gate counts as a magnitude} -body {
    stress v(g) v(s) v(s)
} -result 3.300

test lower_gate {a gate that stays low reads its largest terminal difference} -body {
    stress v(d) v(s) v(s)
} -result 2.000

# ------------------------------------------------------------------------------
# Both orders
# ------------------------------------------------------------------------------

test drain_source_swapped {drain and source in either order} -body {
    list [stress v(g) v(d) v(s)] [stress v(g) v(s) v(d)]
} -result {3.400 3.400}

# ------------------------------------------------------------------------------
# Missing input
# ------------------------------------------------------------------------------

test missing_node {a node that the run lacks gives no figure} -body {
    stress v(g) v(missing) 0
} -returnCodes error -match glob -result {stress: no figure*}

cleanupTests
