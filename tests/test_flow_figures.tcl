# ==============================================================================
# test_flow_figures.tcl  Tests of the flow's violation and slack readers
# ==============================================================================

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. tools flow_figures.tcl]

proc case {name} {
    return [file join $::here cases $name]
}

proc worst {args} {
    set result [flow_figures::slack [lmap name $args {case $name}]]
    return [list [dict get $result setup_slack_ns] [dict get $result setup_corner] \
                [dict get $result hold_slack_ns] [dict get $result hold_corner]]
}

# ------------------------------------------------------------------------------
# Routing violations
# ------------------------------------------------------------------------------

test route_clean {an empty report has no violation} -body {
    flow_figures::violations [case flow_route_clean.rpt]
} -result 0

test route_three {three violations, one with a comment} -body {
    flow_figures::violations [case flow_route_three.rpt]
} -result 3

test route_missing {a missing report fails} -body {
    flow_figures::violations [case no_such.rpt]
} -returnCodes error -match glob -result {*no router report*}

test route_no_box {a violation without its bbox fails} -body {
    flow_figures::violations [case flow_route_no_box.rpt]
} -returnCodes error -match glob -result {*has no bbox*}

test route_garbled {an unread line fails} -body {
    flow_figures::violations [case flow_route_garbled.rpt]
} -returnCodes error -match glob -result {*line 3 * is not read*}

# ------------------------------------------------------------------------------
# Worst slack in either order
# ------------------------------------------------------------------------------

# Setup is worst at slow and hold at fast, so each figure comes from its own
# corner whichever report is read first.
test slow_then_fast {worst of each figure, slow read first} -body {
    worst flow_timing_slow.rpt flow_timing_fast.rpt
} -result {4.1250 slow 0.0840 fast}

test fast_then_slow {worst of each figure, fast read first} -body {
    worst flow_timing_fast.rpt flow_timing_slow.rpt
} -result {4.1250 slow 0.0840 fast}

test negative_slack {a negative slack keeps its sign} -body {
    worst flow_timing_slow.rpt flow_timing_negative.rpt
} -result {-0.2500 fast -0.0150 fast}

# ------------------------------------------------------------------------------
# Reports that must fail
# ------------------------------------------------------------------------------

test timing_missing {a missing corner report fails} -body {
    worst flow_timing_slow.rpt no_such.rpt
} -returnCodes error -match glob -result {*no timing report*}

test timing_none {no report at all fails} -body {
    flow_figures::slack {}
} -returnCodes error -match glob -result {*no timing report given*}

test timing_cut {a report without hold slack fails} -body {
    worst flow_timing_cut.rpt
} -returnCodes error -match glob -result {*no hold_slack_ns*}

test timing_garbled {a slack that is not a number fails} -body {
    worst flow_timing_garbled.rpt
} -returnCodes error -match glob -result {*is not a number*}

test timing_unconstrained {the timer's infinity fails} -body {
    worst flow_timing_unconstrained.rpt
} -returnCodes error -match glob -result {*no path is constrained*}

test timing_repeated {one corner twice fails} -body {
    worst flow_timing_slow.rpt flow_timing_slow.rpt
} -returnCodes error -match glob -result {*corner slow twice*}

cleanupTests
