#!/usr/bin/env tclsh
# ==============================================================================
# run.tcl  Runs the cosimulated SAR control deck in ngspice
# ==============================================================================

set root [file normalize [file join [file dirname [info script]] .. ..]]
set folder [file join $root build tests cosim]
file mkdir $folder

# ngspice leaves $ROOT unexpanded and lowercased in sim_args, so the run
# folder carries a link of that name to the project root.
set link [file join $folder {$root}]
file delete -force $link
file link -symbolic $link $root

# Run
set env(ROOT) $root
cd $folder
if {[catch {exec ngspice -b [file join $root tests cosim sar_cosim.sp] 2>@1} output]} {
    puts $output
    puts "0 passed, 1 failed"
    exit 1
}
set log [open sar_cosim.log w]
puts $log $output
close $log

# Verdict
if {![regexp -line {^cosim_errors = (\S+)$} $output -> errors]
        || ![string is double -strict $errors]} {
    puts $output
    puts "sar_cosim: no cosim_errors line"
    puts "0 passed, 1 failed"
    exit 1
}
foreach line [split $output \n] {
    if {[string match code_* $line]} { puts $line }
}
if {$errors != 0} {
    puts "sar_cosim: $errors errors"
    puts "0 passed, 1 failed"
    exit 1
}
puts "1 passed, 0 failed"
