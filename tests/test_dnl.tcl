# ==============================================================================
# test_dnl.tcl  Tests of the CDAC weights and the DNL measurement
# ==============================================================================

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root tools dnl.tcl]

# Files written here go under build, the converter's in a folder of its own.
file mkdir [file join $root build tests dnl]
configure -tmpdir [file join $root build tests dnl]
set folder [file join $root build tests dnl_converter]
file mkdir $folder

proc case {name} {
    return [file join $::here cases $name]
}

proc levels {name} {
    return [dnl::measure [dnl::read_levels [case dnl_$name.levels]]]
}

proc summary {result} {
    list [dict get $result dnl_lsb] [dict get $result worst] [dict get $result worst_code]
}

customMatch near {apply {{expected actual} {
    if {[llength $expected] != [llength $actual]} { return 0 }
    foreach want $expected have $actual {
        if {abs($want - $have) > 1e-6} { return 0 }
    }
    return 1
}}}

# ------------------------------------------------------------------------------
# Capacitances from steps
# ------------------------------------------------------------------------------

# dnl_steps.log holds the steps of two known arrays under a 200 fF reference,
# a 0.25 V swing and a 50 mV VREFN step. Side p has d0 25 fF, d13 200 fF,
# bridge 52 fF, dummy 25.5 fF, parasitic 8 fF and top 20 fF, side n 24, 190,
# 54, 23, 9 and 22 fF. The other elements are nominal.
proc extracted {side element} {
    set steps [dnl::read_steps [case dnl_steps.log]]
    return [dict get [dnl::capacitances $steps 200.0 0.25 0.05] $side $element]
}

test steps_msb {an MSB element of each side} -match near -body {
    list [extracted p d13] [extracted n d13] [extracted p d12]
} -result {200.0 190.0 195.84}

test steps_lsb {an LSB element of each side} -match near -body {
    list [extracted p d0] [extracted n d0] [extracted n d4]
} -result {25.0 24.0 394.24}

test steps_bridge {bridge and dummy of each side} -match near -body {
    list [extracted p bridge] [extracted n bridge] [extracted p dummy] [extracted n dummy]
} -result {52.0 54.0 25.5 23.0}

test steps_wiring {LSB-side wiring and top plate of each side} -match near -body {
    list [extracted p parasitic] [extracted n parasitic] [extracted p top] [extracted n top]
} -result {8.0 9.0 20.0 22.0}

test steps_vrefn_size {a VREFN step of another size is an error} -body {
    dnl::capacitances [dnl::read_steps [case dnl_steps.log]] 200.0 0.25 0.1
} -returnCodes error -match glob -result {*side p VREFN step puts*}

test steps_swing {a reference swing of another size is an error} -body {
    dnl::capacitances [dnl::read_steps [case dnl_steps.log]] 200.0 0.5 0.05
} -returnCodes error -match glob -result {*side p VREFN step puts*}

test steps_missing {a step that is not printed is an error} -body {
    dnl::read_steps [case dnl_steps_missing.log]
} -returnCodes error -match glob -result {*no step hold_n_d7*}

test steps_garbled {a step that is no number is an error} -body {
    dnl::read_steps [case dnl_steps_garbled.log]
} -returnCodes error -match glob -result {*not a number*}

test steps_repeated {a step printed twice is an error} -body {
    dnl::read_steps [case dnl_steps_repeated.log]
} -returnCodes error -match glob -result {*printed twice*}

test steps_swapped {an element read on the wrong node is an error} -body {
    dnl::capacitances [dnl::read_steps [case dnl_steps_swapped.log]] 200.0 0.25 0.05
} -returnCodes error -match glob -result {*d3 of side p does not sit on the LSB-side node*}

test steps_flat_reference {a reference that does not move is an error} -body {
    dnl::capacitances [dnl::read_steps [case dnl_steps_flat_reference.log]] 200.0 0.25 0.05
} -returnCodes error -match glob -result {*hold_n_hold_reference is 0*}

test steps_absent {a log that is not there is an error} -body {
    dnl::read_steps [case dnl_steps_absent.log]
} -returnCodes error -match glob -result {*no such file*}

# ------------------------------------------------------------------------------
# CDAC file
# ------------------------------------------------------------------------------

test cdac_round_trip {written capacitances read back} -match near -body {
    set steps [dnl::read_steps [case dnl_steps.log]]
    set path [makeFile {} dnl_round_trip.cdac]
    dnl::write_cdac $path [dnl::capacitances $steps 200.0 0.25 0.05]
    set read [dnl::read_cdac $path]
    list [dict get $read n d13] [dict get $read p bridge] [dict get $read n dummy] \
        [dict get $read p top]
} -result {190.0 52.0 23.0 20.0}

test cdac_missing {a CDAC file without the bridge of side n is an error} -body {
    set path [makeFile [string map {"n bridge 52.731043\n" ""} \
                            [viewFile [case dnl_ideal.cdac]]] dnl_no_bridge.cdac]
    dnl::read_cdac $path
} -returnCodes error -match glob -result {*no CDAC element n bridge*}

test cdac_garbled {a CDAC line that is no number is an error} -body {
    set path [makeFile "p d0 24.6x\n" dnl_garbled.cdac]
    dnl::read_cdac $path
} -returnCodes error -match glob -result {*unreadable CDAC line*}

# ------------------------------------------------------------------------------
# DNL from transition levels
# ------------------------------------------------------------------------------

# Every case has an LSB of 0.4 mV. Widths that differ from it sum to none,
# so the mean LSB stays 0.4 mV.
test dnl_linear {equal widths give no DNL} -match near -body {
    dict get [levels linear] dnl_lsb
} -result {0.0}

test dnl_wide_first {+0.7 at code 100 over -0.4 and -0.3 later} -match near -body {
    summary [levels wide_first]
} -result {0.7 0.7 100}

test dnl_narrow_first {-0.7 at code 100 over +0.4 and +0.3 later} -match near -body {
    summary [levels narrow_first]
} -result {0.7 -0.7 100}

test dnl_wide_last {+0.7 at code 900 after -0.3 and -0.4} -match near -body {
    summary [levels wide_last]
} -result {0.7 0.7 900}

test dnl_narrow_last {-0.7 at code 900 after +0.3 and +0.4} -match near -body {
    summary [levels narrow_last]
} -result {0.7 -0.7 900}

test dnl_lsb_width {the mean width is the LSB} -match near -body {
    dict get [levels wide_first] lsb_v
} -result {0.0004}

test dnl_missing_code {a missing code gives -1} -match near -body {
    set result [levels missing_code]
    list [dict get $result dnl_lsb] [lindex [dict get $result values] 399] \
        [lindex [dict get $result values] 400]
} -result {1.0 -1.0 1.0}

test levels_missing_line {a code without a level is an error} -body {
    levels missing_line
} -returnCodes error -match glob -result {*no level for code 512*}

test levels_garbled {a level that is no number is an error} -body {
    levels garbled_level
} -returnCodes error -match glob -result {*level '-0.16o4' of code 100 is not a number*}

test levels_repeated {a code given twice is an error} -body {
    levels repeated_code
} -returnCodes error -match glob -result {*code 301 is given twice*}

test levels_falling {a level below the one before is an error} -body {
    levels falling_level
} -returnCodes error -match glob -result {*code 601 falls*}

test levels_out_of_range {a code past 1023 is an error} -body {
    levels out_of_range
} -returnCodes error -match glob -result {*code '1024'*}

test levels_empty {an empty file is an error} -body {
    levels empty
} -returnCodes error -match glob -result {*no level for code 1 *}

test levels_absent {a file that is not there is an error} -body {
    levels absent
} -returnCodes error -match glob -result {*no such file*}

# ------------------------------------------------------------------------------
# Converter in Icarus
# ------------------------------------------------------------------------------

# Side n's d13 is 1 % large, 1.96 fF. That is 1.28 LSB of one side and
# 0.64 LSB of the difference, at the transition into code 896.
test converter_unit_high {one element 1 % large on one side} -body {
    set result [dnl::measure [dnl::read_levels \
        [dnl::run_converter $root [case dnl_unit_high.cdac] $folder 256]]]
    list [expr {abs([dict get $result worst] - 0.64) < 0.01}] [dict get $result worst_code]
} -result {1 895}

test converter_bad_file {a CDAC file that is not there fails the run} -body {
    dnl::run_converter $root [case dnl_absent.cdac] $folder 256
} -returnCodes error -match glob -result {*converter run failed*}

cleanupTests
