# ==============================================================================
# test_model_error.tcl  Tests of the model error and the log's figures
# ==============================================================================

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. tools model_error.tcl]
source [file join $here .. tools figures.tcl]

proc case {name} {
    return [file join $::here cases $name]
}

# ------------------------------------------------------------------------------
# Signal code error
# ------------------------------------------------------------------------------

test one_code_high {the model one code above 133} -body {
    format %.4f [model_error::percent 511 645 511 644]
} -result 0.7519

test one_code_low {the model one code below gives the same magnitude} -body {
    format %.4f [model_error::percent 511 643 511 644]
} -result 0.7519

# The error is of the signal, so a shift of both codes is no error.
test offset {a model offset common to both codes} -body {
    format %.4f [model_error::percent 520 653 511 644]
} -result 0.0000

test double {a model signal twice the transistors'} -body {
    format %.1f [model_error::percent 511 777 511 644]
} -result 100.0

test swapped {codes of the column swapped} -body {
    model_error::percent 511 645 644 511
} -returnCodes error -match glob -result {*does not rise*}

test garbled {a code that is no number} -body {
    model_error::percent 511 x 511 644
} -returnCodes error -match glob -result {*'x' is not a number*}

# ------------------------------------------------------------------------------
# Figures of a log
# ------------------------------------------------------------------------------

test read_figures {measures and echoes, extra fields skipped} -body {
    set values [figures::read [case model_figures.log] {column_code_0 column_code_20 row_select column_step_mv}]
    list [expr {[dict get $values column_code_0]}] [expr {[dict get $values column_code_20]}] \
         [dict get $values row_select] [dict get $values column_step_mv]
} -result {511.0 644.0 1.558916e-06 8.24273}

test missing_figure {a figure that is not printed} -body {
    figures::read [case model_missing.log] {column_code_0 column_code_20}
} -returnCodes error -match glob -result {*no value of column_code_0*}

test twice {a figure printed twice} -body {
    figures::read [case model_twice.log] {column_code_0 column_code_20}
} -returnCodes error -match glob -result {*printed twice*}

test not_a_number {a figure printed as nan} -body {
    figures::read [case model_garbled.log] {column_code_0 column_code_20}
} -returnCodes error -match glob -result {*'nan' is not a number*}

test missing_log {a log that is not there} -body {
    figures::read [case model_absent.log] {column_code_0}
} -returnCodes error -match glob -result {*no log*}

cleanupTests
