# ==============================================================================
# inl.tcl  Counting gain and INL from converted codes
# ==============================================================================

namespace eval inl {}

# ------------------------------------------------------------------------------
# Least-squares line through (events, code)
# ------------------------------------------------------------------------------

proc inl::fit {events codes} {
    set count [llength $events]
    if {$count != [llength $codes]} {
        error "inl: [llength $codes] codes for $count event levels"
    }
    if {$count < 3} {
        error "inl: $count levels, at least 3 are needed"
    }
    foreach value [concat $events $codes] {
        if {![string is double -strict $value]} {
            error "inl: '$value' is not a number"
        }
    }

    set sum_x 0.0; set sum_y 0.0
    foreach x $events y $codes {
        set sum_x [expr {$sum_x + $x}]
        set sum_y [expr {$sum_y + $y}]
    }
    set mean_x [expr {$sum_x / $count}]
    set mean_y [expr {$sum_y / $count}]

    set sxx 0.0; set sxy 0.0
    foreach x $events y $codes {
        set sxx [expr {$sxx + ($x - $mean_x) ** 2}]
        set sxy [expr {$sxy + ($x - $mean_x) * ($y - $mean_y)}]
    }
    if {$sxx == 0.0} {
        error "inl: every level has the same event count"
    }
    set slope [expr {$sxy / $sxx}]
    return [list $slope [expr {$mean_y - $slope * $mean_x}]]
}

# ------------------------------------------------------------------------------
# Largest distance from the line, in events
# ------------------------------------------------------------------------------

# A flat or falling line counts nothing, so it is an error here and the
# caller's slope row reports it as a failed figure.
proc inl::measure {events codes} {
    lassign [inl::fit $events $codes] slope offset
    if {$slope <= 0.0} {
        error "inl: codes do not rise with events (slope $slope)"
    }
    set worst 0.0
    foreach x $events y $codes {
        set distance [expr {abs($y - ($offset + $slope * $x)) / $slope}]
        if {$distance > $worst} {
            set worst $distance
        }
    }
    return [dict create codes_per_event $slope inl_events $worst]
}

# ------------------------------------------------------------------------------
# Code lines of a count run log
# ------------------------------------------------------------------------------

# The count deck prints one line a level, "code_events_N = C".  Every level
# must appear exactly once, and every code must be a whole number of the
# 10-bit range.
proc inl::read_log {path levels} {
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set found [dict create]
    foreach line [split $text \n] {
        if {![regexp {^\s*code_events_(\S+)\s*=\s*(\S*)\s*$} $line -> level value]} {
            continue
        }
        if {![string is integer -strict $level]} {
            error "inl: level '$level' in '$line' is not a whole number"
        }
        if {![string is double -strict $value]} {
            error "inl: code '$value' of level $level is not a number"
        }
        if {$value != round($value) || $value < 0 || $value > 1023} {
            error "inl: code $value of level $level is outside the 10-bit range"
        }
        if {[dict exists $found $level]} {
            error "inl: level $level is printed twice"
        }
        dict set found $level [expr {int(round($value))}]
    }

    set codes {}
    foreach level $levels {
        if {![dict exists $found $level]} {
            error "inl: no code for $level events in $path"
        }
        lappend codes [dict get $found $level]
    }
    if {[dict size $found] != [llength $levels]} {
        error "inl: levels [dict keys $found] differ from $levels"
    }
    return $codes
}

# ------------------------------------------------------------------------------
# Full well from the rows below full scale
# ------------------------------------------------------------------------------

# A row that reads the top code has clipped, so the line through the rows
# below it, which must number at least three, gives the events at which the
# code reaches full scale. Gain and INL are those of the same rows.
proc inl::full_well {events codes {full_scale 1023}} {
    set below_events {}
    set below_codes {}
    foreach x $events y $codes {
        if {$y < $full_scale} {
            lappend below_events $x
            lappend below_codes $y
        }
    }
    if {[llength $below_events] < 3} {
        error "inl: [llength $below_events] levels below full scale, at least 3 are needed"
    }
    set figures [inl::measure $below_events $below_codes]
    lassign [inl::fit $below_events $below_codes] slope offset
    dict set figures full_well_events [expr {($full_scale - $offset) / $slope}]
    dict set figures levels_below [llength $below_events]
    return $figures
}
