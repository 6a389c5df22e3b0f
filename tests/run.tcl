#!/usr/bin/env tclsh
# ==============================================================================
# run.tcl  Runs every Tcl test file of the project
# ==============================================================================

package require tcltest

set here [file dirname [file normalize [info script]]]
set passed 0
set failed 0

# Each file in a child interpreter
foreach path [lsort [glob -directory $here test_*.tcl]] {
    if {[catch {exec tclsh $path 2>@1} output]} {
        puts $output
        puts "[file tail $path]: ended with an error"
        incr failed
        continue
    }
    puts $output
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} \
              $output -> total pass skip fail]} {
        puts "[file tail $path]: no tcltest summary"
        incr failed
        continue
    }
    incr passed $pass
    incr failed [expr {$fail + $skip}]
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
