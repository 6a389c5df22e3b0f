# ==============================================================================
# wiring.tcl  Wiring capacitance of nets in an extracted netlist
# ==============================================================================
# An extracted netlist carries its wiring as plain C lines between two nets.
# Kit capacitors (cap_cmim) are devices, not wiring, and are left out.

namespace eval wiring {}

# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

# Lines of one subcircuit as word lists, continuations joined. A missing
# subcircuit is an error.
proc wiring::lines {text name} {
    set joined [regsub -all {\n\+} $text " "]
    set lines {}
    set inside 0
    foreach line [split $joined "\n"] {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt" && [lindex $words 1] eq $name} {
            set inside 1
        } elseif {$inside && $first eq ".ends"} {
            return $lines
        } elseif {$inside} {
            lappend lines $words
        }
    }
    error "wiring: no subcircuit $name in the netlist"
}

# Wires of one subcircuit as {first second farads}. A C line whose value is
# no number is an error.
proc wiring::of {text name} {
    set wires {}
    foreach words [lines $text $name] {
        if {![string match -nocase c* [lindex $words 0]]} continue
        if {[llength $words] != 4} {
            error "wiring: $name has a C line that is not two nets and a value: $words"
        }
        lassign $words - a b value
        lappend wires [list $a $b [farads $value]]
    }
    return $wires
}

# Kit capacitors of one subcircuit as {first second w l}, w and l in um
proc wiring::plates {text name} {
    set plates {}
    foreach words [lines $text $name] {
        if {![string match -nocase x* [lindex $words 0]] || [lindex $words 3] ne "cap_cmim"} continue
        set size {}
        foreach key {w l} {
            if {![regexp "(?:^| )$key=(\\S+)u(?: |\$)" [join [lrange $words 4 end] " "] -> value]
                    || ![string is double -strict $value]} {
                error "wiring: kit capacitor of $name has no $key in um: $words"
            }
            lappend size $value
        }
        lappend plates [list [lindex $words 1] [lindex $words 2] {*}$size]
    }
    return $plates
}

# Size {w l} of the one kit capacitor between two nets, in either order
proc wiring::plate {plates first second} {
    set found {}
    foreach plate $plates {
        lassign $plate a b w l
        if {($a eq $first && $b eq $second) || ($a eq $second && $b eq $first)} {
            lappend found [list $w $l]
        }
    }
    if {[llength $found] != 1} {
        error "wiring: [llength $found] kit capacitors between $first and $second, not one"
    }
    return [lindex $found 0]
}

# A SPICE value in farads, with or without its scale suffix
proc wiring::farads {word} {
    array set scale {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3}
    if {[regexp -nocase {^([-+0-9.eE]+)([fpnum]?)$} $word -> number suffix]
            && [string is double -strict $number]} {
        set factor [expr {$suffix eq "" ? 1.0 : $scale([string tolower $suffix])}]
        return [expr {$number * $factor}]
    }
    error "wiring: '$word' is not a capacitance"
}

# ------------------------------------------------------------------------------
# Sums
# ------------------------------------------------------------------------------

# Every net named must carry wiring, so that a renamed net fails here
# instead of reading as zero.
proc wiring::check {wires net} {
    foreach wire $wires {
        if {$net in [lrange $wire 0 1]} {
            return
        }
    }
    error "wiring: no wire on net $net"
}

# Capacitance between two nets, in either order
proc wiring::between {wires first second} {
    check $wires $first
    check $wires $second
    set sum 0.0
    foreach wire $wires {
        lassign $wire a b value
        if {($a eq $first && $b eq $second) || ($a eq $second && $b eq $first)} {
            set sum [expr {$sum + $value}]
        }
    }
    return $sum
}

# Capacitance of a net to every other net
proc wiring::total {wires net} {
    check $wires $net
    set sum 0.0
    foreach wire $wires {
        lassign $wire a b value
        if {$a ne $b && $net in [list $a $b]} {
            set sum [expr {$sum + $value}]
        }
    }
    return $sum
}
