#!/usr/bin/env tclsh
# ==============================================================================
# dnl.tcl  ADC DNL from one mismatch sample of both CDACs
# ==============================================================================
# Runs as the dnl command bench, once for each corner and sample, from the
# project's root. Both CDACs of the sample are simulated in the readout strip
# with floating hold nodes, one element switched at a time, which gives every
# capacitance. The column converter then runs in Icarus on those
# capacitances, and the worst DNL magnitude over codes 1 to 1022 is printed
# as dnl_lsb.

set root [pwd]
source [file join $root tools dnl.tcl]

# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------

# Time in ns. Each slot raises one control, a reference or VREFN for half
# the slot. The ideal reference capacitors on both nodes give the absolute scale.
# Slots of 40 ns gave the capacitances of 100 ns slots within 0.03 aF.
set first_slot_ns 100
set slot_ns       40
set sample_step_ns 0.5
set reference_ff  200
set swing         0.25
set vrefn_step    0.05
set resolution    256

proc fail {message} {
    puts stderr "dnl: $message"
    exit 1
}

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST PDK_ROOT} {
    if {![info exists env($name)]} {
        fail "$name is not set; run through signoff"
    }
}
set folder $env(SIGNOFF_DIR)
file mkdir $folder

# ------------------------------------------------------------------------------
# Weight deck
# ------------------------------------------------------------------------------

# Control source of one slot: 0 outside it, high for its first half.
proc slot_source {name node slot high} {
    global first_slot_ns slot_ns
    set rise [expr {$first_slot_ns + $slot * $slot_ns}]
    set fall [expr {$rise + $slot_ns / 2}]
    return "$name $node 0 PWL(0 0 ${rise}n 0 [expr {$rise + 1}]n $high ${fall}n $high [expr {$fall + 1}]n 0)"
}

# Inner nets of the strip as the netlist names them: hierarchical in its
# schematic, flat with underscores once extracted.
proc nets {netlist} {
    set channel [open $netlist r]
    set text [read $channel]
    close $channel
    set separator [expr {[regexp {\mxdacp_lsbside\M} $text] ? "_" : "."}]
    return [dict create \
        hold_p xreadout.hold_p hold_n xreadout.hold_n \
        lsb_p xreadout.xdacp${separator}lsbside lsb_n xreadout.xdacn${separator}lsbside]
}

proc deck {header netlist} {
    global root first_slot_ns slot_ns sample_step_ns reference_ff swing vrefn_step
    set slots $::dnl::slots
    set names [nets $netlist]
    dict with names {}
    set controls "d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13"
    set lines [list "dnl weight deck" \
        "* Both CDACs in the strip with floating hold nodes, one element switched at a time." \
        ".include $header" \
        ".include $netlist" \
        ".options num_threads=1" \
        "" \
        "* Supplies and references" \
        "VDDL vdd_lv 0 {vdd_lv}" \
        "VCM vcm 0 0.55" \
        "VRP vrefp 0 $swing" \
        "" \
        "* Column held, sink off, comparator idle" \
        "VCOL col 0 1.5" \
        "VBN vbn 0 0" \
        "VBC vbc 0 0" \
        "VCLK clk 0 {vdd_lv}" \
        "VEN enable 0 0" \
        "" \
        "* Clamps open at 50 ns" \
        "* An ideal switch also clamps each hold node, so no charge is injected there." \
        ".include [file join $root benches filcount_rail.spice]" \
        "VCLAMP clamp 0 PWL(0 {vrow} 50n {vrow} 51n 0)" \
        "SHP $hold_p vcm clamp 0 holdclamp" \
        "SHN $hold_n vcm clamp 0 holdclamp" \
        ".model holdclamp sw vt=1 vh=0.1 ron=100 roff=1e18" \
        "" \
        "* Both sides take the same word" \
        "XREADOUT col vbn vbc clamp clamp vcm vrefp vrefn clk enable" \
        "+ $controls" \
        "+ $controls" \
        "+ outp outn vdd_lv 0 filcount_readout" \
        "" \
        "* Ideal references stepped by the reference swing" \
        "CRHP $hold_p refhold ${reference_ff}f" \
        "CRHN $hold_n refhold ${reference_ff}f" \
        "CRLP $lsb_p reflsb ${reference_ff}f" \
        "CRLN $lsb_n reflsb ${reference_ff}f" \
        "" \
        "* One slot a control, then the references and VREFN"]
    set slot 0
    foreach name $slots {
        switch -- $name {
            hold_reference { lappend lines [slot_source VRH refhold $slot $swing] }
            lsb_reference  { lappend lines [slot_source VRL reflsb $slot $swing] }
            vrefn_step     { lappend lines [slot_source VRN vrefn $slot $vrefn_step] }
            default        { lappend lines [slot_source V$name $name $slot "{vdd_lv}"] }
        }
        incr slot
    }
    set stop [expr {$first_slot_ns + [llength $slots] * $slot_ns}]

    # Each step is the level halfway through the slot less the mean of the
    # levels just before and just after it, which cancels a slow drift.
    lappend lines "" \
        ".save v($hold_p) v($hold_n) v($lsb_p) v($lsb_n)" \
        ".control" \
        "tran ${sample_step_ns}n ${stop}n" \
        "linearize v($hold_p) v($hold_n) v($lsb_p) v($lsb_n)" \
        "let hold_p = v($hold_p)" \
        "let hold_n = v($hold_n)" \
        "let lsb_p = v($lsb_p)" \
        "let lsb_n = v($lsb_n)"
    set names {}
    set slot 0
    foreach name $slots {
        set rise [expr {$first_slot_ns + $slot * $slot_ns}]
        set before [expr {round(($rise - 2) / $sample_step_ns)}]
        set during [expr {round(($rise + $slot_ns / 2 - 2) / $sample_step_ns)}]
        set after [expr {round(($rise + $slot_ns - 2) / $sample_step_ns)}]
        foreach node {hold lsb} {
            foreach side {p n} {
                set vector ${node}_$side
                lappend lines "let ${vector}_$name = $vector\[$during\] - ($vector\[$before\] + $vector\[$after\]) / 2"
                lappend names ${vector}_$name
            }
        }
        incr slot
    }
    foreach name $names {
        lappend lines "print $name"
    }
    lappend lines ".endc" ".end"
    return "[join $lines \n]\n"
}

# ------------------------------------------------------------------------------
# Run ngspice
# ------------------------------------------------------------------------------

# The kit's OSDI models load from .spiceinit, and numdgt keeps the
# microvolt parts of the steps.
set osdi [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice osdi]
set channel [open [file join $folder .spiceinit] w]
puts $channel "set num_threads=1\nset ng_nomodcheck\nset numdgt=12"
foreach model {psp103 psp103_nqs r3_cmc mosvar} {
    puts $channel "osdi [file join $osdi $model.osdi]"
}
close $channel

set channel [open [file join $folder weights.sp] w]
puts -nonewline $channel [deck $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST)]
close $channel

set env(PDK) ihp-sg13g2
cd $folder
set log [file join $folder weights.log]
if {[catch {exec ngspice -b weights.sp >& $log} message]} {
    fail "ngspice ended with an error, see $log: $message"
}
cd $root

# ------------------------------------------------------------------------------
# Capacitances
# ------------------------------------------------------------------------------

set cdac_file [file join $folder cdac.txt]
if {[catch {
    set steps [dnl::read_steps $log]
    dnl::write_cdac $cdac_file [dnl::capacitances $steps $reference_ff $swing $vrefn_step]

    # The strip's hold nodes carry C_S, the comparator and the clamp, so their
    # top load holds all of it and the converter must add no load of its own.
    set channel [open $cdac_file a]
    puts $channel "p load 0.0\nn load 0.0"
    close $channel
} message]} {
    fail $message
}

# ------------------------------------------------------------------------------
# Converter in Icarus
# ------------------------------------------------------------------------------

if {[catch {
    set levels_file [dnl::run_converter $root $cdac_file $folder $resolution]
} message]} {
    fail $message
}

# ------------------------------------------------------------------------------
# DNL
# ------------------------------------------------------------------------------

if {[catch {set result [dnl::measure [dnl::read_levels $levels_file]]} message]} {
    fail $message
}
set channel [open [file join $folder dnl.txt] w]
set code 1
foreach value [dict get $result values] {
    puts $channel [format "%d %+.4f" $code $value]
    incr code
}
close $channel
puts stderr [format "dnl: worst %+.4f LSB at code %d" \
                 [dict get $result worst] [dict get $result worst_code]]
puts [format "dnl_lsb = %.4f" [dict get $result dnl_lsb]]
