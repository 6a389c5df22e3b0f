#!/usr/bin/env tclsh
# ==============================================================================
# count_figures.tcl  Counting gain, INL and full well of a run
# ==============================================================================
# count_figures.tcl [--full-well] [LOG]
# The count run reads 0 to 40 events. With --full-well the run reads 40 to 80
# events, and the figures come from the rows below full scale.

source [file join [file dirname [file normalize [info script]]] inl.tcl]

set levels {0 10 20 30 40}
set full_well 0
if {[lindex $argv 0] eq "--full-well"} {
    set levels {40 50 60 70 80}
    set full_well 1
    set argv [lrange $argv 1 end]
}

# Log location
if {[llength $argv] == 1} {
    set path [lindex $argv 0]
} elseif {[llength $argv] == 0 && [info exists env(SIGNOFF_DIR)]} {
    set path [file join $env(SIGNOFF_DIR) run.log]
} else {
    puts stderr "count_figures: give the run log, or set SIGNOFF_DIR"
    exit 2
}

# Figures
if {[catch {
    set codes [inl::read_log $path $levels]
    if {$full_well} {
        set figures [inl::full_well $levels $codes]
    } else {
        set figures [inl::measure $levels $codes]
    }
} message]} {
    puts stderr "count_figures: $message"
    exit 1
}
puts [format "codes_per_event = %.4f" [dict get $figures codes_per_event]]
puts [format "inl_events = %.4f" [dict get $figures inl_events]]
if {$full_well} {
    puts [format "full_well_events = %.2f" [dict get $figures full_well_events]]
    puts "levels_below_full_scale = [dict get $figures levels_below]"
}
