#!/usr/bin/env tclsh
# ==============================================================================
# count_figures.tcl  Counting gain and INL of a count run
# ==============================================================================

source [file join [file dirname [file normalize [info script]]] inl.tcl]

set levels {0 10 20 30 40}

# Log location
if {[llength $argv] == 1} {
    set path [lindex $argv 0]
} elseif {[info exists env(SIGNOFF_DIR)]} {
    set path [file join $env(SIGNOFF_DIR) run.log]
} else {
    puts stderr "count_figures: give the run log, or set SIGNOFF_DIR"
    exit 2
}

# Figures
if {[catch {
    set codes [inl::read_log $path $levels]
    set figures [inl::measure $levels $codes]
} message]} {
    puts stderr "count_figures: $message"
    exit 1
}
puts [format "codes_per_event = %.4f" [dict get $figures codes_per_event]]
puts [format "inl_events = %.4f" [dict get $figures inl_events]]
