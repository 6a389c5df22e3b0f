#!/usr/bin/env tclsh
# ==============================================================================
# hold_figures.tcl  Wiring of the hold, LSB-side and column nets
# ==============================================================================
# Extraction puts a wire between the top-plate metal over a MIM and the
# bottom plate under it, along the plate's edges, in every unit and in the
# bridge alike. That edge wire of the bridge is part of the bridge, so the
# coupling beside the bridge is the hold node's whole wiring to its LSB side
# less the bridge's edge wire, which is taken from the side's one-unit MSB
# element and scaled by the plates' perimeters. Each plate is its MIM with
# the kit's 0.6 um of Metal5 around it.

source [file join [file dirname [file normalize [info script]]] wiring.tcl]

# Nets of the extracted strip, by side
set strip filcount_readout
set sides {p {hold_p xdacp_lsbside xdacp_plate5} n {hold_n xdacn_lsbside xdacn_plate5}}
set enclosure 0.6

# Netlist that the run simulated
if {[llength $argv] == 1} {
    set path [lindex $argv 0]
} elseif {[info exists env(SIGNOFF_DIR)]} {
    set path [file join $env(SIGNOFF_DIR) cells.spice]
} else {
    puts stderr "hold_figures: give the netlist, or set SIGNOFF_DIR"
    exit 2
}

proc perimeter {size} {
    global enclosure
    lassign $size w l
    return [expr {2.0 * ($w + $l + 4.0 * $enclosure)}]
}

# Figures in fF
if {[catch {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set wires [wiring::of $text $strip]
    set plates [wiring::plates $text $strip]
    set worst 0.0
    set lines {}
    foreach {side nets} $sides {
        lassign $nets hold lsbside unit
        set whole [expr {[wiring::between $wires $hold $lsbside] * 1e15}]
        set unit_edge [expr {[wiring::between $wires $hold $unit] * 1e15}]
        set ratio [expr {[perimeter [wiring::plate $plates $hold $lsbside]] \
                             / [perimeter [wiring::plate $plates $hold $unit]]}]
        set bridge_edge [expr {$unit_edge * $ratio}]
        set beside [expr {$whole - $bridge_edge}]
        set worst [expr {max($worst, $beside)}]
        lappend lines [format "hold_%s_lsb_wiring_ff = %.4f" $side $whole]
        lappend lines [format "hold_%s_bridge_edge_ff = %.4f" $side $bridge_edge]
        lappend lines [format "hold_%s_lsb_coupling_ff = %.4f" $side $beside]
        lappend lines [format "hold_%s_wiring_ff = %.3f" $side [expr {[wiring::total $wires $hold] * 1e15}]]
        lappend lines [format "lsbside_%s_wiring_ff = %.3f" $side [expr {[wiring::total $wires $lsbside] * 1e15}]]
    }
    lappend lines [format "hold_lsb_coupling_ff = %.4f" $worst]
    lappend lines [format "column_wiring_ff = %.3f" [expr {[wiring::total $wires col] * 1e15}]]
} message]} {
    puts stderr "hold_figures: $message"
    exit 1
}
puts [join $lines "\n"]
