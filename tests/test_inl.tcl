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

# ------------------------------------------------------------------------------
# Full well
# ------------------------------------------------------------------------------

set full_levels {40 50 60 70 80}

proc full_well {name} {
    return [inl::full_well $::full_levels [inl::read_log [case $name] $::full_levels]]
}

# 7.5 codes an event through 812 at 40 events reaches 1023 at 68.13 events;
# the two clipped rows stay out of the line.
test full_well_clipped {line through the three rows below full scale} -match near -body {
    set result [full_well fullwell_clipped.log]
    list [dict get $result full_well_events] [dict get $result codes_per_event] \
        [dict get $result levels_below]
} -result {68.1333 7.5 3}

# 5 codes an event through 662 at 40 events reaches 1023 at 112.2 events.
test full_well_beyond {no row clipped, the line runs past the last row} -match near -body {
    set result [full_well fullwell_below.log]
    list [dict get $result full_well_events] [dict get $result codes_per_event]
} -result {112.2 5.0}

test full_well_two_rows {two rows below full scale are too few} -body {
    full_well fullwell_two_below.log
} -returnCodes error -match glob -result {*2 levels below full scale*}

test full_well_garbled {a garbled code is an error} -body {
    full_well fullwell_garbled.log
} -returnCodes error -match glob -result {*not a number*}

test full_well_script {the post script prints the full well} -body {
    exec tclsh $script --full-well [case fullwell_clipped.log]
} -result "codes_per_event = 7.5000\ninl_events = 0.0000\nfull_well_events = 68.13\nlevels_below_full_scale = 3"

test full_well_script_fails {the post script exits non-zero on too few rows} -body {
    list [catch {exec tclsh $script --full-well [case fullwell_two_below.log]} message] \
        [string match *full\ scale* $message]
} -result {1 1}

cleanupTests
