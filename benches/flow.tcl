#!/usr/bin/env tclsh
# ==============================================================================
# flow.tcl  Flow bench of the SAR control on sg13g2_stdcell
# ==============================================================================

source [file join [file dirname [file normalize [info script]]] .. tools flow_figures.tcl]

set work    build/flow
set reports [file join $work reports ihp-sg13g2 filcount_sar base]

# Flow and corner timing
if {[catch {exec tclsh flow/flow.tcl >@stdout 2>@stderr}]} {
    puts stderr "flow: the flow script failed"
    exit 1
}

# Figures
if {[catch {
    set violations [flow_figures::violations [file join $reports 5_route_drc.rpt]]
    set slack [flow_figures::slack [list \
        [file join $work timing_slow.rpt] [file join $work timing_fast.rpt]]]
} message]} {
    puts stderr "flow: $message"
    exit 1
}
puts "worst setup at [dict get $slack setup_corner], worst hold at [dict get $slack hold_corner]"
puts "route_violations = $violations"
puts "setup_slack_ns = [dict get $slack setup_slack_ns]"
puts "hold_slack_ns = [dict get $slack hold_slack_ns]"
