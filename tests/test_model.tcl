# ==============================================================================
# test_model.tcl  Tests of the converter model and its CDAC file
# ==============================================================================

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set work [file join $root build tests model]
file mkdir $work

proc case {name} {
    return [file join $::here cases $name]
}

# Codes of the check bench for a CDAC file, "" for the nominal values
proc codes {cdac} {
    set binary [file join $::work check.vvp]
    set sources {}
    foreach name {model/filcount_converter_check.sv model/filcount_converter.sv rtl/filcount_sar.sv} {
        lappend sources [file join $::root $name]
    }
    exec iverilog -g2012 -o $binary "-DCDAC=\"$cdac\"" {*}$sources 2>/dev/null
    set status [catch {exec vvp -n $binary 2>@1} output]
    if {$status} {
        error "vvp failed: $output"
    }
    set codes {}
    foreach {- code} [regexp -all -inline -line {^code_[0-9]+ = ([0-9]+)$} $output] {
        lappend codes $code
    }
    return $codes
}

# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

# The nominal LSB is 0.3246 mV, so 3.3 mV is 10.17 LSB and 83 mV 255.7 LSB.
test nominal {codes of 0.1, 3.3, -3.3, 83, 200 and -200 mV} -body {
    codes ""
} -result {512 522 501 767 1023 0}

test nominal_file {a file of the nominal values gives the same codes} -body {
    codes [case cdac_nominal.txt]
} -result {512 522 501 767 1023 0}

test scaled {every capacitance doubled keeps the ratios and the codes} -body {
    codes [case cdac_scaled.txt]
} -result {512 522 501 767 1023 0}

# A load that doubles the hold node's total halves the LSB to 0.1622 mV.
test heavy_load {twice the total on each hold node} -body {
    codes [case cdac_heavy.txt]
} -result {512 532 491 1023 1023 0}

# ------------------------------------------------------------------------------
# Bad CDAC files fail
# ------------------------------------------------------------------------------

test missing_element {a file without element d9 of side n} -body {
    codes [case cdac_missing.txt]
} -returnCodes error -match glob -result {*lists no element 9 of side n*}

test garbled {a capacitance that is no number} -body {
    codes [case cdac_garbled.txt]
} -returnCodes error -match glob -result {*line 15 *is not 'side element capacitance_fF'*}

test unknown_side {a side that is neither p nor n} -body {
    codes [case cdac_side.txt]
} -returnCodes error -match glob -result {*names no side and element*}

test absent {a file that is not there} -body {
    codes [case cdac_absent.txt]
} -returnCodes error -match glob -result {*cannot open*}

cleanupTests
