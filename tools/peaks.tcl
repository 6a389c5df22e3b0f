# ==============================================================================
# peaks.tcl  Resolved peaks of a histogram of counted events
# ==============================================================================
# Peak k stands near origin + k spacing, in bins. It is the tallest bin within
# half a spacing of that place. It counts as resolved when it is not empty and
# stands at least twice as high as the lowest bin between it and each
# neighbouring peak. Peak 0 has no neighbour below it. Two peaks with no bin
# between them are merged, and neither is resolved from the other.

namespace eval peaks {}

# ------------------------------------------------------------------------------
# Histogram file, one "bin count" pair a line
# ------------------------------------------------------------------------------

# Lines starting with # are comments. A bin not listed holds nothing.
proc peaks::read_histogram {path} {
    if {![file readable $path]} {
        error "peaks: no histogram $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set histogram [dict create]
    set number 0
    foreach line [split $text "\n"] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        set words [regexp -all -inline {\S+} $line]
        lassign $words bin count
        if {[llength $words] != 2 || ![string is integer -strict $bin]
            || ![string is integer -strict $count] || $count < 0} {
            error "peaks: line $number of $path is not 'bin count': '$line'"
        }
        if {[dict exists $histogram $bin]} {
            error "peaks: bin $bin is listed twice in $path"
        }
        dict set histogram $bin $count
    }
    if {[dict size $histogram] == 0} {
        error "peaks: $path holds no bins"
    }
    return $histogram
}

proc peaks::count_at {histogram bin} {
    if {[dict exists $histogram $bin]} {
        return [dict get $histogram $bin]
    }
    return 0
}

# ------------------------------------------------------------------------------
# Peak bins and valleys
# ------------------------------------------------------------------------------

# Tallest bin within half a spacing of peak k, the lower bin on a tie. An
# empty window gives the bin nearest the expected place.
proc peaks::peak_bin {histogram origin spacing k} {
    set centre [expr {$origin + $k * $spacing}]
    set low [expr {int(ceil($centre - $spacing / 2.0))}]
    set high [expr {int(ceil($centre + $spacing / 2.0)) - 1}]
    set best [expr {int(round($centre))}]
    set tallest 0
    for {set bin $low} {$bin <= $high} {incr bin} {
        set count [peaks::count_at $histogram $bin]
        if {$count > $tallest} {
            set tallest $count
            set best $bin
        }
    }
    return $best
}

# Lowest bin strictly between two bins, or -1 when none lies between them
proc peaks::valley {histogram first second} {
    if {$first > $second} {
        lassign [list $second $first] first second
    }
    if {$second - $first < 2} {
        return -1
    }
    set lowest [peaks::count_at $histogram [expr {$first + 1}]]
    for {set bin [expr {$first + 2}]} {$bin < $second} {incr bin} {
        set lowest [expr {min($lowest, [peaks::count_at $histogram $bin])}]
    }
    return $lowest
}

# ------------------------------------------------------------------------------
# Resolved peaks 0 to highest
# ------------------------------------------------------------------------------

proc peaks::resolved {histogram origin spacing highest} {
    foreach value [list $origin $spacing] {
        if {![string is double -strict $value]} {
            error "peaks: '$value' is not a number"
        }
    }
    if {$spacing <= 0} {
        error "peaks: spacing $spacing is not positive"
    }
    if {![string is integer -strict $highest] || $highest < 0} {
        error "peaks: highest peak '$highest' is not a count"
    }

    for {set k 0} {$k <= $highest + 1} {incr k} {
        set bins($k) [peaks::peak_bin $histogram $origin $spacing $k]
    }
    set resolved 0
    for {set k 0} {$k <= $highest} {incr k} {
        set height [peaks::count_at $histogram $bins($k)]
        if {$height == 0} continue
        set neighbours [list [expr {$k + 1}]]
        if {$k > 0} {
            lappend neighbours [expr {$k - 1}]
        }
        set standing 1
        foreach neighbour $neighbours {
            set lowest [peaks::valley $histogram $bins($k) $bins($neighbour)]
            if {$lowest < 0 || $height < 2 * $lowest} {
                set standing 0
            }
        }
        incr resolved $standing
    }
    return $resolved
}
