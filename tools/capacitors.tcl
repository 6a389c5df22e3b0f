# ==============================================================================
# capacitors.tcl  CDAC and sampler capacitors by element
# ==============================================================================

namespace eval capacitors {}

# ------------------------------------------------------------------------------
# Element of one capacitor
# ------------------------------------------------------------------------------

# A capacitor is taken by the nets it joins: hold to an MSB plate k or LSB
# side to an LSB plate k is element dk, LSB side to hold the bridge, the LSB
# unit on VREFN the dummy, anything else on the LSB side the parasitic,
# anything else on the hold node the top-plate load, and hold to the column
# the sampling capacitor. A wire is an extracted C line. "" is no element.
proc capacitors::element {cell first second wire} {
    set nets [lsort [list $first $second]]
    if {$cell eq "filcount_cds"} {
        if {$nets eq {col hold}} {
            return sample
        }
        return ""
    }
    foreach net $nets {
        if {[regexp {^plate([0-9]+)$} $net -> k]} {
            if {("hold" in $nets && $k >= 5) || ("lsbside" in $nets && $k < 5)} {
                return d$k
            }
        }
    }
    if {$nets eq {hold lsbside}} {
        return bridge
    }
    if {$nets eq {lsbside vrefn} && !$wire} {
        return dummy
    }
    if {"lsbside" in $nets} {
        return parasitic
    }
    if {"hold" in $nets} {
        return top
    }
    return ""
}

# ------------------------------------------------------------------------------
# Capacitors of one subcircuit
# ------------------------------------------------------------------------------

# Lines of the subcircuit, continuations joined. Each capacitor comes back as
# {element model parameters}: a kit capacitor with its instance parameters,
# or a wire as model C with its value. A wire on neither array node and a
# dummy unit with both plates on one net are left out. A kit capacitor with
# no element, a wire with no value or a cell with no capacitor is an error.
proc capacitors::of {cell lines} {
    set found {}
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        lassign $words name first second model
        set wire [string match -nocase c* $name]
        if {!$wire && $model ni {cap_cmim cparasitic}} continue
        if {$first eq $second} continue
        set element [element $cell $first $second $wire]
        if {$wire} {
            if {$element eq ""} continue
            if {[llength $words] != 4 || ![string is double -strict $model] || $model <= 0} {
                error "capacitors: wire $name of $cell has no value: $line"
            }
            lappend found [list $element C [list $model]]
            continue
        }
        if {$element eq ""} {
            error "capacitors: $name of $cell joins $first and $second, which no element does"
        }
        lappend found [list $element $model [lrange $words 4 end]]
    }
    if {[llength $found] == 0} {
        error "capacitors: $cell has no capacitor on its array nodes"
    }
    return $found
}
