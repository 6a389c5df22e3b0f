# ==============================================================================
# test_logic_summary.tcl  Tests of the logic bench log summary
# ==============================================================================

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. tools logic_summary.tcl]

proc summary {name} {
    set result [logic_summary::parse [file join $::here cases $name]]
    return [list [dict get $result passed] [dict get $result failures] \
                [dict get $result unknown_outputs]]
}

# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

test clean_run {a clean run has no failure} -body {
    summary logic_clean.log
} -result {5392 0 0}

test failed_run {failures and unknown outputs are counted apart} -body {
    summary logic_failures.log
} -result {5389 3 2}

# ------------------------------------------------------------------------------
# Logs that must fail
# ------------------------------------------------------------------------------

test missing_log {a missing log fails} -body {
    summary no_such.log
} -returnCodes error -match glob -result {*no bench log*}

test cut_log {a log without its totals fails} -body {
    summary logic_cut.log
} -returnCodes error -match glob -result {*0 pass and fail totals*}

test miscounted_log {FAIL lines that disagree with the totals fail} -body {
    summary logic_miscounted.log
} -returnCodes error -match glob -result {*1 FAIL lines against 2*}

test repeated_totals {two summaries in one log fail} -body {
    summary logic_twice.log
} -returnCodes error -match glob -result {*2 pass and fail totals*}

test empty_run {a run of no checks fails} -body {
    summary logic_empty_run.log
} -returnCodes error -match glob -result {*no check ran*}

test garbled_count {an unreadable unknown count fails} -body {
    summary logic_garbled.log
} -returnCodes error -match glob -result {*0 unknown output counts*}

cleanupTests
