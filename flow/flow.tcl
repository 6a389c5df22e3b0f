#!/usr/bin/env tclsh
# ==============================================================================
# flow.tcl  Stock OpenROAD flow and corner timing of the SAR control
# ==============================================================================
# Under tclsh the script runs the flow into build/flow and then runs itself in
# OpenROAD once for each library corner, which writes timing_CORNER.rpt.

set corners {
    slow sg13g2_stdcell_slow_1p08V_125C.lib
    fast sg13g2_stdcell_fast_1p32V_m40C.lib
}

# ------------------------------------------------------------------------------
# Timing of one corner, inside OpenROAD
# ------------------------------------------------------------------------------

if {[info commands read_db] ne ""} {
    if {[catch {
        set corner  $env(FILCOUNT_CORNER)
        set results $env(FILCOUNT_RESULTS)
        read_db     [file join $results 6_final.odb]
        read_liberty [file join $env(FLOW_HOME) platforms ihp-sg13g2 lib [dict get $corners $corner]]
        read_sdc    $env(FILCOUNT_SDC)
        read_spef   [file join $results 6_final.spef]
        set_propagated_clock [all_clocks]

        report_checks -path_delay max -format full_clock_expanded -digits 3
        report_checks -path_delay min -format full_clock_expanded -digits 3
        report_check_types -max_slew -max_capacitance -max_fanout -violators

        set report [open $env(FILCOUNT_REPORT) w]
        puts $report "corner = $corner"
        puts $report [format "setup_slack_ns = %.4f" [worst_slack -max]]
        puts $report [format "hold_slack_ns = %.4f" [worst_slack -min]]
        close $report
    } message]} {
        puts stderr "flow: timing at $corner failed: $message"
        exit 1
    }
    exit 0
}

# ------------------------------------------------------------------------------
# Flow, under tclsh
# ------------------------------------------------------------------------------

set root    [file dirname [file dirname [file normalize [info script]]]]
set work    [file join $root build flow]
set results [file join $work results ihp-sg13g2 filcount_sar base]
set threads 2

if {![info exists env(FLOW_HOME)]} {
    puts stderr "flow: FLOW_HOME is not set"
    exit 1
}

# Every run starts empty, so that no earlier result is read as this one's.
file delete -force $work
file mkdir $work

set started [clock seconds]
if {[catch {
    exec make -C $env(FLOW_HOME) \
        DESIGN_CONFIG=[file join $root flow config.mk] \
        WORK_HOME=$work NUM_CORES=$threads finish \
        >[file join $work flow.log] 2>@1
} message]} {
    puts stderr "flow: the flow failed, see [file join $work flow.log]"
    exit 1
}

# Corner timing
set env(FILCOUNT_RESULTS) $results
set env(FILCOUNT_SDC)     [file join $root flow constraint.sdc]
foreach {corner library} $corners {
    set env(FILCOUNT_CORNER) $corner
    set env(FILCOUNT_REPORT) [file join $work timing_$corner.rpt]
    if {[catch {
        exec openroad -no_init -no_splash -exit -threads $threads [info script] \
            >[file join $work timing_$corner.log] 2>@1
    } message]} {
        puts stderr "flow: timing at $corner failed, see [file join $work timing_$corner.log]"
        exit 1
    }
}

puts "flow: finished in [expr {[clock seconds] - $started}] s"
