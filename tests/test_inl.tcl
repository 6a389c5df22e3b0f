# ==============================================================================
# test_inl.tcl  Tests of the counting gain and INL measurement
# ==============================================================================

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. tools inl.tcl]

set levels {0 10 20 30 40}
set script [file join $here .. tools count_figures.tcl]

proc case {name} {
    return [file join $::here cases $name]
}

proc figures {name} {
    return [inl::measure $::levels [inl::read_log [case $name] $::levels]]
}

proc near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance}]
}

customMatch near {apply {{expected actual} {
    foreach want $expected have $actual {
        if {abs($want - $have) > 1e-3} { return 0 }
    }
    return 1
}}}

# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

test straight_line {7.5 codes an event, no INL} -match near -body {
    set result [figures count_linear.log]
    list [dict get $result codes_per_event] [dict get $result inl_events]
} -result {7.5 0.0}

# Three codes high at 20 events: the line moves 0.6 code up, the middle
# point stands 2.4 codes above it, 0.32 event.
test middle_high {one point high in the middle} -match near -body {
    set result [figures count_middle_high.log]
    list [dict get $result codes_per_event] [dict get $result inl_events]
} -result {7.5 0.32}

test middle_low {the same point low gives the same magnitude} -match near -body {
    set result [figures count_middle_low.log]
    list [dict get $result codes_per_event] [dict get $result inl_events]
} -result {7.5 0.32}

# ------------------------------------------------------------------------------
# Worst point in either order
# ------------------------------------------------------------------------------

test early_worst {largest error at 10 events} -match near -body {
    set result [figures count_early_high.log]
    list [dict get $result codes_per_event] [dict get $result inl_events]
} -result {7.48 0.267380}

test late_worst {largest error at 30 events} -match near -body {
    set result [figures count_late_high.log]
    list [dict get $result codes_per_event] [dict get $result inl_events]
} -result {7.52 0.265957}

# ------------------------------------------------------------------------------
# Bad inputs fail
# ------------------------------------------------------------------------------

test falling_codes {codes that fall with events are an error} -body {
    figures count_falling.log
} -returnCodes error -match glob -result {*do not rise*}

test missing_level {a level without a code is an error} -body {
    figures count_missing_level.log
} -returnCodes error -match glob -result {*no code for 30 events*}

test garbled_code {a code that is no number is an error} -body {
    figures count_garbled_code.log
} -returnCodes error -match glob -result {*not a number*}

test repeated_level {a level printed twice is an error} -body {
    figures count_repeated_level.log
} -returnCodes error -match glob -result {*printed twice*}

test out_of_range {a code past 1023 is an error} -body {
    figures count_out_of_range.log
} -returnCodes error -match glob -result {*outside the 10-bit range*}

test empty_log {an empty log is an error} -body {
    figures count_empty.log
} -returnCodes error -match glob -result {*no code for 0 events*}

test absent_log {a log that is not there is an error} -body {
    figures count_absent.log
} -returnCodes error -match glob -result {*no such file*}

test unequal_lists {codes and levels of unequal length} -body {
    inl::fit {0 10 20} {512 587}
} -returnCodes error -match glob -result {*2 codes for 3*}

# ------------------------------------------------------------------------------
# Post script
# ------------------------------------------------------------------------------

test script_prints {the post script prints both figures} -body {
    exec tclsh $script [case count_middle_high.log]
} -result "codes_per_event = 7.5000\ninl_events = 0.3200"

test script_fails {the post script exits non-zero on a garbled log} -body {
    list [catch {exec tclsh $script [case count_garbled_code.log]} message] \
        [string match *not\ a\ number* $message]
} -result {1 1}

cleanupTests
