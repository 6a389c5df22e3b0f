# ==============================================================================
# logic_summary.tcl  Failures and unknown outputs of the logic bench log
# ==============================================================================

namespace eval logic_summary {}

# ------------------------------------------------------------------------------
# Summary of one bench log
# ------------------------------------------------------------------------------

# The bench ends with "N unknown outputs" and "N passed, M failed", and prints
# one "FAIL at" line for each failed check. Each summary line must appear
# exactly once and the FAIL lines must agree with it, so that a cut or mixed
# log is an error rather than a pass.
proc logic_summary::parse {path} {
    if {![file readable $path]} {
        error "logic_summary: no bench log at $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set totals  {}
    set unknown {}
    set fail_lines 0
    foreach line [split $text \n] {
        if {[regexp {^(\d+) passed, (\d+) failed$} $line -> passed failed]} {
            lappend totals [list $passed $failed]
        } elseif {[regexp {^(\d+) unknown outputs$} $line -> count]} {
            lappend unknown $count
        } elseif {[string match "FAIL at *" $line]} {
            incr fail_lines
        }
    }

    if {[llength $totals] != 1} {
        error "logic_summary: [llength $totals] pass and fail totals in $path, 1 expected"
    }
    if {[llength $unknown] != 1} {
        error "logic_summary: [llength $unknown] unknown output counts in $path, 1 expected"
    }
    lassign [lindex $totals 0] passed failed
    if {$passed + $failed == 0} {
        error "logic_summary: no check ran in $path"
    }
    if {$fail_lines != $failed} {
        error "logic_summary: $fail_lines FAIL lines against $failed failed checks in $path"
    }
    return [dict create passed $passed failures $failed \
                unknown_outputs [lindex $unknown 0]]
}
