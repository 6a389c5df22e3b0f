#!/usr/bin/env tclsh
# ==============================================================================
# crossed.tcl  Runs the block benches at the crossed corners
# ==============================================================================

set config   corners/crossed.toml
set build    build/crossed
set parallel [expr {[llength $argv] > 0 ? [lindex $argv 0] : 4}]
set signoff  [expr {[info exists env(SIGNOFF)] ? $env(SIGNOFF) : "signoff"}]

# Crossings and benches
set crossings {ff_low_hot ss_high_cold ff_wcs_hot ss_bcs_cold tt_low tt_high sf_cold fs_hot}
set high_supply {ss_high_cold ff_wcs_hot tt_high}
set benches {step pixel droop noise cdac comparator}

# Runs, longest first
set queue {}
foreach crossing $high_supply {
    lappend queue [list $crossing count]
}
foreach bench [lreverse $benches] {
    foreach crossing $crossings {
        lappend queue [list $crossing $bench]
    }
}

# Start one run
# Every run has its own out folder, because signoff empties a folder when a
# run of the same bench starts in it.
proc start {crossing bench} {
    global signoff config build running output
    set out [file join $build runs $crossing.$bench]
    set command [list $signoff sim $config $bench --corner $crossing --samples 0 --out $out]
    set channel [open |[concat $command {2>@1}] r]
    fconfigure $channel -blocking 0 -buffering line
    set output($crossing,$bench) ""
    fileevent $channel readable [list collect $channel $crossing $bench]
    incr running
}

# Collect a run's output
proc collect {channel crossing bench} {
    global output running status
    append output($crossing,$bench) [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set status($crossing,$bench) [expr {[catch {close $channel}] ? "failed" : "passed"}]
    set log [open [file join $::build logs $crossing.$bench.log] w]
    puts -nonewline $log $output($crossing,$bench)
    close $log
    incr running -1
    set ::finished 1
}

# Run the queue
file mkdir [file join $build runs] [file join $build logs]
set running 0
set begin [clock seconds]
foreach job $queue {
    while {$running >= $parallel} {
        vwait finished
    }
    start {*}$job
}
while {$running > 0} {
    vwait finished
}
set minutes [expr {([clock seconds] - $begin) / 60.0}]

# Stretch marks from a run's own table
proc stretch_marks {crossing bench} {
    set path [file join $::build runs $crossing.$bench spec table.md]
    if {![file exists $path]} {
        return {}
    }
    set channel [open $path r]
    set lines [lrange [split [string trim [read $channel]] "\n"] 2 end]
    close $channel
    set marks {}
    foreach line $lines {
        lappend marks [string match "*(stretch) |" $line]
    }
    return $marks
}

# Table lines of one run
# A run that prints no row is a failure in the table, with its last line.
proc table_lines {crossing bench} {
    set text $::output($crossing,$bench)
    set marks [stretch_marks $crossing $bench]
    set lines {}
    set index 0
    foreach line [split $text "\n"] {
        if {[regexp {^row ([^,]+), ([^:]+): (.*)$} $line -> row word figure]} {
            regsub " at $crossing\$" $figure "" figure
            if {$word eq "not measured"} {
                set word "failed, not measured"
            }
            if {[lindex $marks $index] == 1} {
                append word " (stretch)"
            }
            lappend lines [list $crossing $bench $row $figure $word]
            incr index
        }
    }
    if {[llength $lines] == 0} {
        set last [lindex [lsearch -all -inline -not [split [string trim $text] "\n"] {}] end]
        if {$last eq ""} {
            set last "no output"
        }
        lappend lines [list $crossing $bench "(run)" $last "failed"]
    } elseif {$::status($crossing,$bench) eq "failed" && [string first "runs failed" $text] < 0
              && ![regexp {row [^\n]*(missed|not measured)} $text]} {
        lappend lines [list $crossing $bench "(run)" "signoff exited with an error" "failed"]
    }
    return $lines
}

# Table
set path [file join $build table.rst]
set channel [open $path w]
puts $channel "The block benches ran at the crossed corners of corners/crossed.toml,"
puts $channel "$parallel at a time, in [format %.0f $minutes] minutes of wall time. The table gives"
puts $channel "each row that a bench serves, with its figure and status as signoff prints them."
puts $channel ""
puts $channel ".. list-table:: Block benches at the crossed corners"
puts $channel "   :header-rows: 1"
puts $channel ""
puts $channel "   * - Crossing"
puts $channel "     - Bench"
puts $channel "     - Row"
puts $channel "     - Figure"
puts $channel "     - Status"
set failures 0
foreach crossing $crossings {
    foreach bench [concat $benches [expr {$crossing in $high_supply ? "count" : ""}]] {
        foreach line [table_lines $crossing $bench] {
            lassign $line where name row figure word
            puts $channel "   * - $where"
            puts $channel "     - $name"
            puts $channel "     - $row"
            puts $channel "     - $figure"
            puts $channel "     - $word"
            if {[string match "failed*" $word] || [string match "missed*" $word]} {
                incr failures
            }
        }
    }
}
close $channel
puts "crossed: [format %.1f $minutes] minutes, $failures rows missed or failed, table in $path"
