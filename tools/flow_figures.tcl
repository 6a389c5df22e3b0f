# ==============================================================================
# flow_figures.tcl  Routing violations and corner slack of the flow
# ==============================================================================

namespace eval flow_figures {}

proc flow_figures::text {path what} {
    if {![file readable $path]} {
        error "flow_figures: no $what at $path"
    }
    set channel [open $path r]
    set content [read $channel]
    close $channel
    return $content
}

# ------------------------------------------------------------------------------
# Violations in the detailed router's report
# ------------------------------------------------------------------------------

# Each violation is a "violation type:" line followed by its sources, an
# optional comment and one "bbox = ... on Layer" line. Any other line is an
# error, so that a report in another form never reads as clean.
proc flow_figures::violations {path} {
    set count  0
    set boxes  0
    set number 0
    foreach line [split [flow_figures::text $path "router report"] \n] {
        incr number
        set line [string trim $line]
        if {$line eq ""} {
            continue
        } elseif {[regexp {^violation type: \S} $line]} {
            if {$count != $boxes} {
                error "flow_figures: violation before line $number of $path has no bbox"
            }
            incr count
        } elseif {[regexp {^(srcs|comment):} $line]} {
            if {$count == 0} {
                error "flow_figures: line $number of $path comes before any violation"
            }
        } elseif {[regexp {^bbox = \(.*\) - \(.*\) on Layer \S+$} $line]} {
            incr boxes
            if {$boxes != $count} {
                error "flow_figures: bbox at line $number of $path belongs to no violation"
            }
        } else {
            error "flow_figures: line $number of $path is not read: $line"
        }
    }
    if {$count != $boxes} {
        error "flow_figures: last violation of $path has no bbox"
    }
    return $count
}

# ------------------------------------------------------------------------------
# Worst slack over the corners' timing reports
# ------------------------------------------------------------------------------

# A corner's report holds "corner = NAME", "setup_slack_ns = X" and
# "hold_slack_ns = X", each once. A slack of a million ns or more is the
# timer's infinity, so no path was constrained, which is an error.
proc flow_figures::read_corner {path} {
    set values [dict create]
    foreach line [split [flow_figures::text $path "timing report"] \n] {
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> name value]} {
            error "flow_figures: line of $path is not read: $line"
        }
        if {$name ni {corner setup_slack_ns hold_slack_ns}} {
            error "flow_figures: unknown name $name in $path"
        }
        if {[dict exists $values $name]} {
            error "flow_figures: $name twice in $path"
        }
        dict set values $name $value
    }
    foreach name {corner setup_slack_ns hold_slack_ns} {
        if {![dict exists $values $name]} {
            error "flow_figures: no $name in $path"
        }
    }
    foreach name {setup_slack_ns hold_slack_ns} {
        set value [dict get $values $name]
        if {![string is double -strict $value]} {
            error "flow_figures: $name '$value' in $path is not a number"
        }
        if {abs($value) >= 1e6} {
            error "flow_figures: $name $value in $path, no path is constrained"
        }
    }
    return $values
}

proc flow_figures::slack {paths} {
    if {[llength $paths] == 0} {
        error "flow_figures: no timing report given"
    }
    set worst [dict create]
    set seen {}
    foreach path $paths {
        set values [flow_figures::read_corner $path]
        set corner [dict get $values corner]
        if {$corner in $seen} {
            error "flow_figures: corner $corner twice"
        }
        lappend seen $corner
        foreach name {setup_slack_ns hold_slack_ns} {
            set value [dict get $values $name]
            if {![dict exists $worst $name] || $value < [dict get $worst $name]} {
                dict set worst $name $value
                dict set worst [string map {_slack_ns _corner} $name] $corner
            }
        }
    }
    return $worst
}
