# ==============================================================================
# test_peaks.tcl  Tests of the resolved-peak count of a histogram
# ==============================================================================

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. tools peaks.tcl]

proc case {name} {
    return [file join $::here cases $name]
}

# Every case has peaks 7 bins apart from bin 100 and is read for peaks 0 to 10.
proc resolved {name {origin 100} {spacing 7}} {
    return [peaks::resolved [peaks::read_histogram [case $name]] $origin $spacing 10]
}

# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

test clean {twelve separate peaks resolve peaks 0 to 10} -body {
    resolved peaks_clean.txt
} -result 11

test merged {two peaks joined by a plateau both fail} -body {
    resolved peaks_merged.txt
} -result 9

# Half the spacing puts a window between every pair of peaks.
test half_spacing {a spacing half too small finds empty windows} -body {
    resolved peaks_clean.txt 100 3.5
} -result 6

# ------------------------------------------------------------------------------
# Valley on either side, and the factor of two
# ------------------------------------------------------------------------------

test left_valley {a floor of 51 under a peak of 100 on its low side} -body {
    resolved peaks_left_valley.txt
} -result 10

test right_valley {a floor of 51 under a peak of 100 on its high side} -body {
    resolved peaks_right_valley.txt
} -result 10

test half_valley {a floor of exactly half the peak still resolves it} -body {
    resolved peaks_half_valley.txt
} -result 11

test valley_between {the valley is the lowest bin strictly between two bins, in either order} -body {
    set histogram [peaks::read_histogram [case peaks_left_valley.txt]]
    list [peaks::valley $histogram 142 149] [peaks::valley $histogram 149 142] \
         [peaks::valley $histogram 149 150]
} -result {51 51 -1}

# ------------------------------------------------------------------------------
# Bad inputs fail
# ------------------------------------------------------------------------------

test missing_file {a histogram that is not there} -body {
    peaks::read_histogram [case peaks_absent.txt]
} -returnCodes error -match glob -result {*no histogram*}

test garbled {a count that is no number} -body {
    peaks::read_histogram [case peaks_garbled.txt]
} -returnCodes error -match glob -result {*line 3*not 'bin count'*}

test negative {a negative count} -body {
    peaks::read_histogram [case peaks_negative.txt]
} -returnCodes error -match glob -result {*line 2*not 'bin count'*}

test empty {a histogram with no bins} -body {
    peaks::read_histogram [case peaks_empty.txt]
} -returnCodes error -match glob -result {*holds no bins*}

test spacing {a spacing that is not positive} -body {
    resolved peaks_clean.txt 100 0
} -returnCodes error -match glob -result {*not positive*}

cleanupTests
