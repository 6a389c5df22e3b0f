# ==============================================================================
# figures.tcl  Named figures read from a simulator log
# ==============================================================================

namespace eval figures {}

# ------------------------------------------------------------------------------
# Figures printed as "name = number"
# ------------------------------------------------------------------------------

# Each name must be printed once as a number. ngspice's measures add fields
# such as "targ=" after the value, which are skipped. A name printed twice is
# an error, since a failed measure keeps its old value and may print again.
proc figures::read {path names} {
    if {![file readable $path]} {
        error "figures: no log $path"
    }
    set channel [open $path r]
    set text [::read $channel]
    close $channel

    set found [dict create]
    foreach line [split $text "\n"] {
        if {![regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)} $line -> name value]} {
            continue
        }
        if {[lsearch -exact $names $name] < 0} {
            continue
        }
        if {[dict exists $found $name]} {
            error "figures: $name is printed twice in $path"
        }
        dict set found $name $value
    }

    foreach name $names {
        if {![dict exists $found $name]} {
            error "figures: no value of $name in $path"
        }
        set value [dict get $found $name]
        if {![string is double -strict $value] || [string match -nocase *nan* $value]
            || [string match -nocase *inf* $value]} {
            error "figures: $name = '$value' is not a number in $path"
        }
    }
    return $found
}
