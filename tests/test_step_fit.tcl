# ==============================================================================
# test_step_fit.tcl  Tests of the shrinking-step fit
# ==============================================================================

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. tools step_fit.tcl]

# Counts and levels of a case file, "count level" a line
proc levels {name} {
    set channel [open [file join $::here cases $name] r]
    set counts {}
    set levels {}
    foreach line [split [read $channel] "\n"] {
        if {$line eq "" || [string index $line 0] eq "#"} continue
        lassign $line count level
        lappend counts $count
        lappend levels $level
    }
    close $channel
    return [list $counts $levels]
}

proc fit {name} {
    lassign [levels $name] counts levels
    return [step_fit::measure $counts $levels]
}

# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

test shrinking {8 mV step falling to zero at 1000 events} -body {
    set result [fit step_levels.txt]
    list [format %.6f [expr {[dict get $result step0] * 1e3}]] \
         [format %.1f [dict get $result saturation]] \
         [format %.6f [dict get $result level0]] \
         [expr {[dict get $result residual] < 1e-8}]
} -result {8.000000 1000.0 2.300000 1}

test constant {a constant step saturates at no count} -body {
    set result [fit step_constant.txt]
    list [format %.6f [expr {[dict get $result step0] * 1e3}]] [dict get $result saturation]
} -result {8.000000 1e9}

# Reversed order of the same levels gives the same fit.
test order {the levels may come in any order} -body {
    lassign [levels step_levels.txt] counts levels
    set result [step_fit::measure [lreverse $counts] [lreverse $levels]]
    format %.1f [dict get $result saturation]
} -result 1000.0

# ------------------------------------------------------------------------------
# Bad inputs fail
# ------------------------------------------------------------------------------

test rising {levels that rise with the count} -body {
    fit step_rising.txt
} -returnCodes error -match glob -result {*do not fall*}

test garbled {a level that is no number} -body {
    step_fit::measure {0 1 2 3} {2.3 2.29 abc 2.27}
} -returnCodes error -match glob -result {*'abc' is not a number*}

test short {fewer than four levels} -body {
    step_fit::measure {0 1 2} {2.3 2.29 2.28}
} -returnCodes error -match glob -result {*at least 4*}

test unequal {counts and levels of different lengths} -body {
    step_fit::measure {0 1 2 3} {2.3 2.29 2.28}
} -returnCodes error -match glob -result {*3 levels for 4 counts*}

cleanupTests
