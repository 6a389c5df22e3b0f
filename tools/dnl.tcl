# ==============================================================================
# dnl.tcl  CDAC capacitances from steps, DNL from transition levels
# ==============================================================================

namespace eval dnl {
    variable sides    {p n}
    variable elements {d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13}
    variable lsb_elements {d0 d1 d2 d3 d4}
    variable slots    {d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 hold_reference lsb_reference vrefn_step}
    variable others   {bridge dummy parasitic top}
    variable codes    1024
}

# ------------------------------------------------------------------------------
# Step lines of the weight deck's log
# ------------------------------------------------------------------------------

# The deck prints one line a node and slot, "NODE_SIDE_SLOT = VOLTS", where
# NODE is hold or lsb. Every one must appear exactly once as a number.
proc dnl::read_steps {path} {
    variable sides
    variable slots
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set steps [dict create]
    foreach line [split $text \n] {
        if {![regexp {^\s*((hold|lsb)_([pn])_(\S+))\s*=\s*(\S*)\s*$} $line -> name node side slot value]} {
            continue
        }
        if {$slot ni $slots} {
            error "dnl: unknown slot '$slot' in '$line'"
        }
        if {![string is double -strict $value]} {
            error "dnl: step '$value' of $name is not a number"
        }
        if {[dict exists $steps $name]} {
            error "dnl: step $name is printed twice"
        }
        dict set steps $name $value
    }
    foreach side $sides {
        foreach node {hold lsb} {
            foreach slot $slots {
                if {![dict exists $steps ${node}_${side}_$slot]} {
                    error "dnl: no step ${node}_${side}_$slot in $path"
                }
            }
        }
    }
    return $steps
}

# ------------------------------------------------------------------------------
# Capacitances of one side from its steps
# ------------------------------------------------------------------------------

# With C_HH and C_LL the totals on the hold node H and the LSB-side node L,
# charges q_H and q_L move them by
#     C_HH dV_H - C_B dV_L = q_H
#     C_LL dV_L - C_B dV_H = q_L
# so a charge q on H moves H by q C_LL / D and L by q C_B / D, and the same
# charge on L moves H by q C_B / D and L by q C_HH / D, D = C_HH C_LL - C_B^2.
# An ideal reference capacitor on each node, stepped by the reference swing,
# gives the absolute scale. A step of VREFN with every control low moves
# every plate and the dummy's, which sets the dummy apart from the wiring.
# The deck's references are taken out of the totals.
proc dnl::side_capacitances {steps side reference_ff swing vrefn_step} {
    variable elements
    variable lsb_elements
    foreach slot {hold_reference lsb_reference vrefn_step} {
        foreach node {hold lsb} {
            set value [dict get $steps ${node}_${side}_$slot]
            if {$value <= 0.0} {
                error "dnl: step ${node}_${side}_$slot is $value, not positive"
            }
        }
    }
    set hold_from_hold [dict get $steps hold_${side}_hold_reference]
    set lsb_from_hold  [dict get $steps lsb_${side}_hold_reference]
    set hold_from_lsb  [dict get $steps hold_${side}_lsb_reference]
    set lsb_from_lsb   [dict get $steps lsb_${side}_lsb_reference]

    # Both cross steps are q C_B / D, so they must agree.
    if {abs($lsb_from_hold - $hold_from_lsb) > 0.01 * $hold_from_lsb} {
        error "dnl: side $side cross steps $lsb_from_hold and $hold_from_lsb V differ"
    }
    set charge [expr {$reference_ff * $swing}]
    set determinant [expr {$lsb_from_lsb * $hold_from_hold - $lsb_from_hold * $hold_from_lsb}]
    if {$determinant <= 0.0} {
        error "dnl: side $side steps give no positive determinant"
    }
    set cross [expr {($lsb_from_hold + $hold_from_lsb) / 2.0}]
    set bridge [expr {$charge * $cross / $determinant}]
    set hold_total [expr {$charge * $lsb_from_lsb / $determinant}]
    set lsb_total [expr {$charge * $hold_from_hold / $determinant}]

    # Elements
    set result [dict create]
    set msb_sum 0.0
    set lsb_sum 0.0
    foreach element $elements {
        set hold_step [dict get $steps hold_${side}_$element]
        set lsb_step [dict get $steps lsb_${side}_$element]
        if {$hold_step <= 0.0 || $lsb_step <= 0.0} {
            error "dnl: element $element of side $side steps $hold_step and $lsb_step V"
        }
        if {$element in $lsb_elements} {
            # An LSB element sees the same divider as the LSB-side reference.
            set ratio [expr {($lsb_step / $hold_step) / ($lsb_from_lsb / $hold_from_lsb)}]
            if {abs($ratio - 1.0) > 0.01} {
                error "dnl: element $element of side $side does not sit on the LSB-side node"
            }
            set capacitance [expr {$reference_ff * $lsb_step / $lsb_from_lsb}]
            set lsb_sum [expr {$lsb_sum + $capacitance}]
        } else {
            # An MSB element sees the same divider as the hold reference.
            set ratio [expr {($hold_step / $lsb_step) / ($hold_from_hold / $lsb_from_hold)}]
            if {abs($ratio - 1.0) > 0.01} {
                error "dnl: element $element of side $side does not sit on the hold node"
            }
            set capacitance [expr {$reference_ff * $hold_step / $hold_from_hold}]
            set msb_sum [expr {$msb_sum + $capacitance}]
        }
        dict set result $element $capacitance
    }

    # Dummy from the VREFN step, whose hold-node charge must be the MSB plates'
    set hold_step [dict get $steps hold_${side}_vrefn_step]
    set lsb_step [dict get $steps lsb_${side}_vrefn_step]
    set hold_charge [expr {$hold_total * $hold_step - $bridge * $lsb_step}]
    set lsb_charge [expr {$lsb_total * $lsb_step - $bridge * $hold_step}]
    if {abs($hold_charge / ($vrefn_step * $msb_sum) - 1.0) > 0.01} {
        error "dnl: side $side VREFN step puts [expr {$hold_charge / $vrefn_step}] fF on the hold node, not the MSB plates' $msb_sum fF"
    }
    set dummy [expr {$lsb_charge / $vrefn_step - $lsb_sum}]
    set parasitic [expr {$lsb_total - $reference_ff - $bridge - $lsb_sum - $dummy}]
    set top [expr {$hold_total - $reference_ff - $bridge - $msb_sum}]
    foreach name {dummy parasitic top} {
        if {[set $name] <= 0.0} {
            error "dnl: side $side $name [set $name] fF is not positive"
        }
    }
    dict set result bridge $bridge
    dict set result dummy $dummy
    dict set result parasitic $parasitic
    dict set result top $top
    return $result
}

proc dnl::capacitances {steps reference_ff swing vrefn_step} {
    variable sides
    set result [dict create]
    foreach side $sides {
        dict set result $side \
            [dnl::side_capacitances $steps $side $reference_ff $swing $vrefn_step]
    }
    return $result
}

# ------------------------------------------------------------------------------
# CDAC file: one line a side and element, "SIDE ELEMENT FF"
# ------------------------------------------------------------------------------

# The converter takes its own load of the hold node, C_S and the comparator,
# when the file gives none.
proc dnl::write_cdac {path capacitances} {
    variable sides
    variable elements
    variable others
    set channel [open $path w]
    foreach side $sides {
        foreach element [concat $elements $others] {
            puts $channel [format "%s %s %.6f" $side $element \
                               [dict get $capacitances $side $element]]
        }
    }
    close $channel
}

proc dnl::read_cdac {path} {
    variable sides
    variable elements
    variable others
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set result [dict create]
    foreach line [split $text \n] {
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp {^([pn]) (d[0-9]+|bridge|dummy|parasitic|top|load) (\S+)$} $line -> side element value]
                || ![string is double -strict $value]} {
            error "dnl: unreadable CDAC line '$line'"
        }
        if {[dict exists $result $side $element]} {
            error "dnl: CDAC element $side $element is given twice"
        }
        dict set result $side $element $value
    }
    foreach side $sides {
        foreach element [concat $elements $others] {
            if {![dict exists $result $side $element]} {
                error "dnl: no CDAC element $side $element in $path"
            }
        }
    }
    return $result
}

# ------------------------------------------------------------------------------
# Transition levels: one line a code, "CODE VOLTS"
# ------------------------------------------------------------------------------

# The level of code C is the lowest input that converts to C or above. Every
# code from 1 to 1023 must appear exactly once, and the levels must not fall,
# since a SAR converter with a deterministic comparator is monotonic.
proc dnl::read_levels {path} {
    variable codes
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set found [dict create]
    foreach line [split $text \n] {
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp {^\s*(\S+)\s+(\S+)\s*$} $line -> code level]} {
            error "dnl: unreadable level line '$line'"
        }
        if {![string is integer -strict $code] || $code < 1 || $code >= $codes} {
            error "dnl: code '$code' has no transition level in the 10-bit range"
        }
        if {![string is double -strict $level]} {
            error "dnl: level '$level' of code $code is not a number"
        }
        if {[dict exists $found $code]} {
            error "dnl: code $code is given twice"
        }
        dict set found $code $level
    }
    set levels {}
    for {set code 1} {$code < $codes} {incr code} {
        if {![dict exists $found $code]} {
            error "dnl: no level for code $code in $path"
        }
        set level [dict get $found $code]
        if {$code > 1 && $level < [lindex $levels end]} {
            error "dnl: level of code $code falls below that of code [expr {$code - 1}]"
        }
        lappend levels $level
    }
    return $levels
}

# ------------------------------------------------------------------------------
# DNL of every inner code and the worst magnitude
# ------------------------------------------------------------------------------

# Code C is as wide as the step from its level to that of C + 1, so codes 1
# to 1022 have widths, judged against their mean. A missing code gives -1.
proc dnl::measure {levels} {
    variable codes
    if {[llength $levels] != $codes - 1} {
        error "dnl: [llength $levels] levels for codes 1 to [expr {$codes - 1}]"
    }
    set span [expr {[lindex $levels end] - [lindex $levels 0]}]
    if {$span <= 0.0} {
        error "dnl: the levels span no input range"
    }
    set mean [expr {$span / ($codes - 2)}]
    set worst 0.0
    set worst_code 0
    set values {}
    for {set code 1} {$code < $codes - 1} {incr code} {
        set width [expr {[lindex $levels $code] - [lindex $levels [expr {$code - 1}]]}]
        set value [expr {$width / $mean - 1.0}]
        lappend values $value
        if {abs($value) > abs($worst)} {
            set worst $value
            set worst_code $code
        }
    }
    return [dict create dnl_lsb [expr {abs($worst)}] worst $worst \
                worst_code $worst_code lsb_v $mean values $values]
}

# ------------------------------------------------------------------------------
# Transition levels from the converter in Icarus
# ------------------------------------------------------------------------------

# Compiles the driver for one CDAC file and writes levels.txt in folder.
proc dnl::run_converter {root cdac_file folder resolution} {
    set program [file join $folder converter.vvp]
    set levels [file join $folder levels.txt]
    set compile_log [file join $folder iverilog.log]
    set run_log [file join $folder converter.log]
    file delete -force $program $levels
    if {[catch {
        exec iverilog -g2012 -o $program -DCDAC_FILE="[file normalize $cdac_file]" \
            [file join $root model filcount_converter_tb.sv] [file join $root model filcount_converter.sv] \
            [file join $root rtl filcount_sar.sv] >& $compile_log
    }]} {
        error "dnl: iverilog failed, see $compile_log"
    }
    if {[catch {
        exec vvp -n $program +levels=$levels +resolution=$resolution >& $run_log
    }]} {
        error "dnl: the converter run failed, see $run_log"
    }
    return $levels
}
