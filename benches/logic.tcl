#!/usr/bin/env tclsh
# ==============================================================================
# logic.tcl  Logic bench of the SAR control in Icarus
# ==============================================================================

source [file join [file dirname [file normalize [info script]]] .. tools logic_summary.tcl]

# Converter around the RTL
set defines         {-DCONVERTER=filcount_converter}
set converter_files {model/filcount_converter.sv}
set sources [concat rtl/filcount_sar_tb.sv rtl/filcount_sar.sv $converter_files]

# Run folder
if {[info exists env(SIGNOFF_DIR)]} {
    set work $env(SIGNOFF_DIR)
} else {
    set work build/logic
}
file mkdir $work
set image [file join $work filcount_sar_tb.vvp]
set log   [file join $work filcount_sar_tb.log]
file delete -force $image $log

# Compile
if {[catch {exec iverilog -g2012 {*}$defines -o $image {*}$sources 2>@1} message]} {
    puts stderr "logic: iverilog failed\n$message"
    exit 1
}

# Simulate
if {[catch {exec vvp -n $image >$log 2>@1} message]} {
    puts stderr "logic: vvp failed\n$message"
    exit 1
}

# Figures
if {[catch {logic_summary::parse $log} summary]} {
    puts stderr "logic: $summary"
    exit 1
}
puts "checks passed: [dict get $summary passed]"
puts "failures = [dict get $summary failures]"
puts "unknown_outputs = [dict get $summary unknown_outputs]"
