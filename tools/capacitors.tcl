# ==============================================================================
# capacitors.tcl  CDAC and sampler capacitors of the readout strip
# ==============================================================================

namespace eval capacitors {
    # Nodes of each element letter ahead of its value or model. A line of any
    # other letter is copied with its nets as written.
    variable nodes {c 2 r 2 l 2 d 2 v 2 i 2 e 4 g 4 m 4}
}

# ------------------------------------------------------------------------------
# Flat lines of one subcircuit
# ------------------------------------------------------------------------------

# Subcircuits of a netlist text as {name {ports lines}}, in lower case, with
# continuations joined and comments dropped
proc capacitors::subcircuits {text} {
    set joined [regsub -all {\n\+} [string tolower $text] " "]
    set found [dict create]
    set name ""
    foreach line [split $joined "\n"] {
        set line [regsub {\s\$.*$} $line ""]
        set words [regexp -all -inline {\S+} $line]
        set first [lindex $words 0]
        if {$first eq "" || [string match {\**} $first]} continue
        if {$first eq ".subckt"} {
            set name [lindex $words 1]
            set ports {}
            foreach word [lrange $words 2 end] {
                if {[string first = $word] >= 0} break
                lappend ports $word
            }
            set lines {}
        } elseif {$name ne "" && $first eq ".ends"} {
            dict set found $name [list $ports $lines]
            set name ""
        } elseif {$name ne ""} {
            lappend lines [join $words " "]
        }
    }
    return $found
}

# Lines of the named subcircuit with every instance of a subcircuit in the
# same text expanded. An inner net of instance xdacp comes back as
# xdacp_net, as an extraction names it, and each port takes the instance's
# net. An expanded element is named as ngspice does, c.xdacp.cw1.
proc capacitors::flatten {text name} {
    set name [string tolower $name]
    set cells [subcircuits $text]
    if {![dict exists $cells $name]} {
        error "capacitors: no subcircuit $name in the netlist"
    }
    return [expand $cells $name {} "" ""]
}

# Lines of one placement. Map takes a port to the placing net, prefix is
# the placement's net prefix and path its element path.
proc capacitors::expand {cells name map prefix path} {
    variable nodes
    lassign [dict get $cells $name] ports lines
    set flat {}
    foreach line $lines {
        set words [split $line " "]
        set element [lindex $words 0]
        set letter [string index $element 0]
        if {$letter eq "."} {
            lappend flat $line
            continue
        }

        # Nodes of the line, and the subcircuit that an X line places
        set cell ""
        if {$letter eq "x"} {
            set last [expr {[llength $words] - 1}]
            while {$last > 1 && [string first = [lindex $words $last]] >= 0} {
                incr last -1
            }
            set count [expr {$last - 1}]
            if {[dict exists $cells [lindex $words $last]]} {
                set cell [lindex $words $last]
            }
        } elseif {[dict exists $nodes $letter]} {
            set count [dict get $nodes $letter]
        } else {
            set count 0
        }

        # Nets as the placement names them
        set nets {}
        foreach net [lrange $words 1 $count] {
            if {[dict exists $map $net]} {
                lappend nets [dict get $map $net]
            } elseif {$prefix eq "" || $net eq "0"} {
                lappend nets $net
            } else {
                lappend nets ${prefix}_$net
            }
        }

        if {$cell ne ""} {
            set inner [lindex [dict get $cells $cell] 0]
            if {[llength $inner] != [llength $nets]} {
                error "capacitors: $element places $cell with [llength $nets] nets for its [llength $inner] ports"
            }
            set child [dict create]
            foreach port $inner net $nets {
                dict set child $port $net
            }
            set child_prefix [expr {$prefix eq "" ? $element : "${prefix}_$element"}]
            set child_path [expr {$path eq "" ? $element : "$path.$element"}]
            lappend flat {*}[expand $cells $cell $child $child_prefix $child_path]
            continue
        }
        if {$path ne ""} {
            set element $letter.$path.$element
        }
        lappend flat [join [list $element {*}$nets {*}[lrange $words [expr {$count + 1}] end]] " "]
    }
    return $flat
}

# ------------------------------------------------------------------------------
# Element of one capacitor
# ------------------------------------------------------------------------------

# Nets of one side's array: hold node, LSB side and plate prefix
proc capacitors::side_nets {side} {
    return [list hold_$side xdac${side}_lsbside xdac${side}_plate]
}

# A capacitor is taken by the nets it joins, as side p or n sees it: hold to
# an MSB plate k or LSB side to an LSB plate k is element dk, LSB side to
# hold the bridge, the LSB-side kit unit on VREFN the dummy, anything else on
# the LSB side the parasitic, the column to hold the sampling capacitor, and
# anything else on the hold node the top-plate load. A wire is a C line.
# "" is no element of the side.
proc capacitors::element {side first second wire} {
    lassign [side_nets $side] hold lsb plate
    set nets [list $first $second]
    foreach net $nets {
        if {[regexp "^${plate}(\[0-9\]+)\$" $net -> k]} {
            if {($hold in $nets && $k >= 5) || ($lsb in $nets && $k < 5)} {
                return d$k
            }
        }
    }
    if {$hold in $nets && $lsb in $nets} {
        return bridge
    }
    if {$lsb in $nets && "vrefn" in $nets && !$wire} {
        return dummy
    }
    if {$lsb in $nets} {
        return parasitic
    }
    if {$hold in $nets && "col" in $nets} {
        return sample
    }
    if {$hold in $nets} {
        return top
    }
    return ""
}

# ------------------------------------------------------------------------------
# Capacitors of both sides
# ------------------------------------------------------------------------------

# A value in farads, with or without its scale suffix, or "" for no number
proc capacitors::farads {word} {
    array set scale {"" 1.0 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3}
    if {![regexp {^(\S+?)([fpnum]?)$} $word -> number suffix]
            || ![string is double -strict $number]} {
        return ""
    }
    return [expr {$number * $scale($suffix)}]
}

# Each capacitor of flat strip lines comes back as {side element model
# parameters}: a kit capacitor with its instance parameters, or a wire as
# model C with its value in farads. A capacitor on neither side's array nets
# is left out, and one that joins both sides is listed for each. A kit
# capacitor on an array net with no element, a wire with no value or a side
# with no capacitor is an error.
proc capacitors::of {lines} {
    set found {}
    foreach line $lines {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        lassign $words name first second model
        set wire [string match c* $name]
        if {!$wire && $model ni {cap_cmim cparasitic}} continue
        if {$first eq $second} continue
        set listed 0
        foreach side {p n} {
            set element [element $side $first $second $wire]
            if {$element eq ""} continue
            if {$wire} {
                set value [expr {[llength $words] == 4 ? [farads $model] : ""}]
                if {$value eq "" || $value <= 0} {
                    error "capacitors: wire $name has no value: $line"
                }
                lappend found [list $side $element C [list $value]]
            } else {
                lappend found [list $side $element $model [lrange $words 4 end]]
            }
            set listed 1
        }
        if {$listed || $wire} continue
        foreach side {p n} {
            lassign [side_nets $side] hold lsb plate
            foreach net [list $first $second] {
                if {$net in [list $hold $lsb] || [regexp "^${plate}\[0-9\]+\$" $net]} {
                    error "capacitors: $name joins $first and $second, which no element does"
                }
            }
        }
    }
    foreach side {p n} {
        if {[lsearch -index 0 -exact $found $side] < 0} {
            error "capacitors: side $side has no capacitor on its array nets"
        }
    }
    return $found
}
