#!/usr/bin/env tclsh
# ==============================================================================
# comparator_deck.tcl  Writes the comparator decks
# ==============================================================================
# The block form (no argument) runs the comparator on the sampler and CDAC
# schematics, for its own sign-off. The readout form (argument readout) runs
# the drawn strip, where both CDACs share VREFP.

set form [expr {[llength $argv] ? [lindex $argv 0] : "block"}]
if {$form ni {block readout}} {
    puts stderr "comparator_deck: the form is block or readout, not $form"
    exit 2
}

# Ramp of the offset in clocks and its span at the hold nodes
set ramp_clocks 8
set ramp_mv 0.25

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

# Control bit of a DAC word
# Controls 13 to 7 are a thermometer of the top three bits, 6 to 0 the binary bits.
proc control_bit {code k} {
    if {$k >= 7} {
        return [expr {$k - 7 < ($code >> 7)}]
    }
    return [expr {($code >> $k) & 1}]
}

proc level {code k} {
    return [expr {[control_bit $code $k] ? "{vdd_lv}" : "0"}]
}

# Clock source up to the stop time in ns
# The first line holds nine points, every continuation line eight.
proc clock {stop} {
    set points [list "0 {vdd_lv}"]
    set clocks [expr {int(ceil(($stop - 26.25) / 62.5))}]
    for {set k 0} {$k < $clocks} {incr k} {
        set fall [expr {26.25 + 62.5 * $k}]
        set rise [expr {$fall + 31.25}]
        lappend points "[format %g $fall]n {vdd_lv}" "[format %g [expr {$fall + 1}]]n 0"
        lappend points "[format %g $rise]n 0" "[format %g [expr {$rise + 1}]]n {vdd_lv}"
    }
    set lines [list "VCLK clksrc 0 PWL([join [lrange $points 0 8] " "]"]
    for {set i 9} {$i < [llength $points]} {incr i 8} {
        lappend lines "+ [join [lrange $points $i [expr {$i + 7}]] " "]"
    }
    lappend lines "+ )" "RCLK clksrc clk 1k"
    return [join $lines "\n"]
}

# DAC controls of one side, "d" and the side's letter
proc controls {side} {
    set ports {}
    for {set k 0} {$k < 14} {incr k} {
        lappend ports d$side$k
    }
    return [join $ports " "]
}

set noise_copy {
* Input pair copy for the noise estimate
* The copy stands in the integration phase: tail on, drains held at 1.0 V.
* Two CCVS sum the drain currents into one output, 1 kOhm times i1 - i2.
VNCM noise_cm 0 0.55
VNIN noise_inp noise_cm DC 0 AC 1
VND1 noise_drain 0 1.0
VNDL noise_d1 noise_drain 0
VNDR noise_d2 noise_drain 0
XNM1 noise_d1 noise_inp noise_tail 0 sg13_lv_nmos w=18u l=0.4u ng=1 m=1
XNM2 noise_d2 noise_cm noise_tail 0 sg13_lv_nmos w=18u l=0.4u ng=1 m=1
XNMT noise_tail vdd_lv 0 0 sg13_lv_nmos w=0.7u l=1.5u ng=1 m=1
HNL noise_out noise_mid VNDL 1k
HNR noise_mid 0 VNDR -1k
}

set noise_run {* Noise of the pair copy weighted by the window's sinc squared
save all
noise v(noise_out) VNIN dec 20 1k 20G
setplot noise1
let x = pi*frequency*$window
let weighted = inoise_spectrum^2*(sin(x)/x)^2
let total = integ(weighted)
let variance = total[length(total) - 1]
let noise_uv = sqrt(variance)*1e6
echo "noise_uv = $&noise_uv"
let white = inoise_spectrum[ length(frequency) - 20 ]
let white_nv = white*1e9
echo "pair_white_nv = $&white_nv"}

# Decision checks at the rising clock edges, counted in correct
proc decisions {times test} {
    set lines {}
    foreach time $times {
        lappend lines "meas tran q find v(outp) at=$time" "if q $test half" \
            "  let correct = correct + 1" "end"
    }
    return [join $lines "\n"]
}

# Offset from the flip of outp on the ramp, from the time given in ns
# The flip is taken as the first crossing either way, so that a comparator of
# inverted sense still prints every figure and fails only its rows.
proc offset {from} {
    return "* Offset from the flip of outp on the ramp
* The flip is taken as the first crossing either way, so that a comparator of
* inverted sense still prints every figure and fails only its rows.
meas tran tflip when v(outp)=half cross=1 from=${from}n
let k = floor((tflip - 26.25n)/62.5n)
let teval = 26.25n + k*62.5n - 1n
let tprev = teval - 62.5n
meas tran vflip find vdiff at=\$&teval
meas tran vprev find vdiff at=\$&tprev
let offset_mv = (vflip + vprev)/2*1e3
echo \"offset_mv = \$&offset_mv\"
meas tran tclk2 when v(clk)=half fall=1 from=\$&teval
let flip_ns = (tflip - tclk2)*1e9
echo \"flip_decision_ns = \$&flip_ns\""
}

# Supply currents and the integration window of the first decision after
# the time given in ns
proc supply_and_window {supply prefix idle active from} {
    lassign $idle idle_from idle_to
    lassign $active active_from active_to
    return "* Supply currents
meas tran iidle avg i($supply) from=${idle_from}n to=${idle_to}n
meas tran iactive avg i($supply) from=${active_from}n to=${active_to}n
let idle_ua = -iidle*1e6
let active_ua = -iactive*1e6
echo \"idle_ua = \$&idle_ua\"
echo \"active_ua = \$&active_ua\"
* Integration window of the first decision of the positive row
meas tran tstart when v(${prefix}xcomp.left_drain)=drain_level fall=1 from=${from}n
meas tran tend when v(${prefix}xcomp.left)=output_level fall=1 from=${from}n
let tint = tend - tstart
let tint_ns = tint*1e9
echo \"integration_ns = \$&tint_ns\"
set window = \$&tint"
}

# ------------------------------------------------------------------------------
# Block form
# ------------------------------------------------------------------------------

proc block_form {} {
    global ramp_clocks ramp_mv noise_copy noise_run
    set ramp_start 1810
    set ramp_end [format %g [expr {$ramp_start + 62.5 * $ramp_clocks}]]
    set stop [format %g [expr {$ramp_end + 30}]]
    set ramp_low [format %.6f [expr {0.25 - $ramp_mv * 3e-3}]]
    set ramp_high [format %.6f [expr {0.25 + $ramp_mv * 3e-3}]]

    puts "comparator bench
* ==============================================================================
* comparator.sp  Comparator on its CDAC and CDS load
* ==============================================================================
* Generated by tools/comparator_deck.tcl; edit the generator, not this file.
* Two rows sample +0.2 mV and then -0.2 mV of difference at the hold nodes and
* decide each three times at 16 MHz. The second row then ramps the difference
* from -$ramp_mv mV to +$ramp_mv mV in $ramp_clocks steps, one a clock, and the flip of outp
* gives the offset, read at the hold nodes half-way between the last 0 and the
* first 1. The second row's difference and the ramp come from VREFP,
* which moves hold_p by a third of its change while the P side holds code 511.
* The noise estimate weights the input-referred noise of a copy of the input
* pair by the sinc squared of the measured integration window.
*
* After the first row's decisions the comparator's tail floats back up for
* microseconds, and through the input pair it lifts a hold node that floats
* alone by about 0.06 mV. So the second row releases both sides together and
* takes its difference from VREFP, which leaves the lift common mode. A column
* step taken with the P side alone released holds only about -0.14 mV.

.options method=gear reltol=1e-4 num_threads=1

* Sampler and CDAC, read here as the comparator's own sign-off has them as no cells
.include \$ROOT/spice/filcount_cds.spice
.include \$ROOT/spice/filcount_cdac.spice
.csparam half={vdd_lv/2}
.csparam drain_level={0.95*vdd_lv}
.csparam output_level={0.9*vdd_lv}
.include \$ROOT/benches/filcount_rail.spice
* Column step for 0.2 mV at the hold nodes, with g near 0.32
.param vstep=0.625m
* VREFP step for 0.2 mV at the hold nodes
.param reference_step=0.6m

* Supplies and references
VDDL vdd_lv 0 {vdd_lv}
VDDC vdd_comparator 0 {vdd_lv}
VCM vcm 0 0.55
VRN vrefn 0 0
VRPN vrefp_n 0 0.25
* P side reference
* It steps down for the -0.2 mV row, then ramps through the offset's span.
VRPP vrefp_p 0 PWL(0 0.25 1420n 0.25 1421n {0.25-reference_step} ${ramp_start}n {0.25-reference_step} [expr {$ramp_start + 1}]n $ramp_low ${ramp_end}n $ramp_high)

* Column
* Row 1 rises by vstep between the two clamps, and row 2 is at the rest level.
VCOL colsrc 0 PWL(0 1 450n 1 451n {1+vstep} 1260n {1+vstep} 1261n 1)
RCOL colsrc col 1k

* Clamp phases, enable and clock
* Row 1 keeps the row timing. Row 2 clamps both sides from 1250 ns to 1400 ns.
VPHS phssrc 0 PWL(0 {vrow} 400n {vrow} 401n 0 1250n 0 1251n {vrow} 1400n {vrow} 1401n 0)
RPHS phssrc phs 1k
VPHR phrsrc 0 PWL(0 {vrow} 850n {vrow} 851n 0 1250n 0 1251n {vrow} 1400n {vrow} 1401n 0)
RPHR phrsrc phr 1k
VEN ensrc 0 PWL(0 0 875n 0 876n {vdd_lv} 1070n {vdd_lv} 1071n 0 1625n 0 1626n {vdd_lv} [expr {$ramp_end + 20}]n {vdd_lv} [expr {$ramp_end + 21}]n 0)
REN ensrc enable 1k
* Enable rises while CLK is high, so that the first evaluation is a whole one.
* Evaluation starts at each falling edge, 26.25 ns + k 62.5 ns.
[clock $stop]

* Device under test
XCDSP col hold_p phs vcm 0 filcount_cds
XCDSN col hold_n phr vcm 0 filcount_cds
XCDACP hold_p phs [controls p]
+ vcm vrefp_p vrefn vdd_lv 0 filcount_cdac
XCDACN hold_n phr [controls n]
+ vcm vrefp_n vrefn vdd_lv 0 filcount_cdac
XCOMP hold_p hold_n clk enable outp outn vdd_comparator 0 filcount_comparator
XLOADP outp 0 cparasitic c=5f
XLOADN outn 0 cparasitic c=5f

* DAC words
* Idle word, 511 on the P side and 512 on the N side, through 1 kOhm."
    foreach {side code} {p 511 n 512} {
        set name [string toupper $side]
        for {set k 13} {$k >= 0} {incr k -1} {
            puts "V$name$k s$side$k 0 [level $code $k]"
            puts "R$name$k s$side$k d$side$k 1k"
        }
    }
    puts $noise_copy
    puts ".save v(hold_p) v(hold_n) v(clk) v(outp) v(outn) v(xcomp.left) v(xcomp.left_drain) i(VDDC) v(noise_out)
.control
* Points come every 0.05 ns and steps are at most 0.2 ns. The earlier
* comparator stopped at a clock edge with a 0.1 ns step, and the present one
* decides within 0.2 ns of a 0.05 ns run at every corner. At 1 ns steps it
* read one decision of six wrong at ff_hot.
tran 0.05n ${stop}n 0 0.2n
let vdiff = v(hold_p) - v(hold_n)
* Sampled differences
meas tran vpos find vdiff at=900n
meas tran vneg find vdiff at=1650n
let vpos_mv = vpos*1e3
let vneg_mv = vneg*1e3
echo \"input_pos_mv = \$&vpos_mv\"
echo \"input_neg_mv = \$&vneg_mv\"
* Decisions read at the rising clock edges
let correct = 0
[decisions {932.5n 995n 1057.5n} >]
[decisions {1682.5n 1745n 1807.5n} <]
echo \"correct_decisions = \$&correct\"
* Clock edge to output, negative input after a positive decision
meas tran tclk when v(clk)=half fall=1 from=1640n
meas tran tout when v(outp)=half fall=1 from=1640n
let decision_ns = (tout - tclk)*1e9
echo \"decision_ns = \$&decision_ns\"
[offset 1820]
[supply_and_window VDDC {} {200 800} {1682.5 1807.5} 895]
$noise_run
.endc
.end"
}

# ------------------------------------------------------------------------------
# Readout form
# ------------------------------------------------------------------------------

# The row is shortened from the row timing, since only the hold nodes'
# difference counts here. Times in ns.
proc readout_form {} {
    global ramp_clocks ramp_mv noise_copy noise_run
    set ramp_start 911
    set ramp_end [format %g [expr {$ramp_start + 1 + 62.5 * $ramp_clocks}]]
    set stop [format %g [expr {$ramp_end + 30}]]
    set release_stop 910
    # hold_p moves by about two thirds of VREFP's change under code 1023.
    set ramp_low "{0.25+1.5*(shift-${ramp_mv}m)}"
    set ramp_high "{0.25+1.5*(shift+${ramp_mv}m)}"

    puts "comparator bench
* ==============================================================================
* comparator_readout.sp  Comparator in the readout strip
* ==============================================================================
* Generated by tools/comparator_deck.tcl; edit the generator, not this file.
* Two runs each sample one row, +0.2 mV and then -0.2 mV of difference at the
* hold nodes from a column step between the two clamps, and decide it three
* times at 16 MHz. Both take the sampling word of a conversion, and the second
* starts afresh, so no decision of the first lifts its lone floating node.
* After its row the second run clamps both sides again, sets the P side's
* every element high and the N side's low, releases both together and ramps
* the shared VREFP, which moves hold_p by two thirds of its change, across
* $ramp_mv mV either side of zero difference at the hold nodes in $ramp_clocks steps, one a
* clock. The flip of outp gives the offset, read at the hold nodes half-way
* between the last 0 and the first 1. The noise estimate weights the
* input-referred noise of a copy of the input pair by the sinc squared of the
* measured integration window.
*
* The rows keep the sampling word because the clamps' pedestals follow the
* word in the strip. With 1023 on the P side and 0 on the N side they differ
* by about 30 uV at tt and 0.31 mV at ss_hot. So the first run ends with
* the same release, and the difference it leaves shifts the second run's
* ramp, which then spans zero at every corner.

.options method=gear reltol=1e-4 num_threads=1

* The drawn strip
.include \$ROOT/spice/filcount_readout.spice
.csparam half={vdd_lv/2}
.csparam drain_level={0.95*vdd_lv}
.csparam output_level={0.9*vdd_lv}
.include \$ROOT/benches/filcount_rail.spice
* Column step for 0.2 mV at the hold nodes, with g near 0.32, up in the
* first run and down in the second
.param vstep=0.625m
.param direction=1
* Shift of the ramp in V at the hold nodes, set from the first run
.param shift=0

* Supplies and references
VDDL vdd_lv 0 {vdd_lv}
VCM vcm 0 0.55
VRN vrefn 0 0
* Shared reference, ramped through the offset's span after the row
VRP vrefp 0 PWL(0 0.25 ${ramp_start}n 0.25 [expr {$ramp_start + 1}]n $ramp_low ${ramp_end}n $ramp_high)
VBN vbn 0 0
VBC vbc 0 0

* Column
VCOL colsrc 0 PWL(0 1 250n 1 251n {1+direction*vstep})
RCOL colsrc col 1k

* Clamp phases, enable and clock
* The row opens the P side at 200 ns and the N side at 450 ns. For the ramp
* of the second run both sides clamp again from 750 ns to 900 ns.
VPHS phssrc 0 PWL(0 {vrow} 200n {vrow} 201n 0 750n 0 751n {vrow} 900n {vrow} 901n 0)
RPHS phssrc phs 1k
VPHR phrsrc 0 PWL(0 {vrow} 450n {vrow} 451n 0 750n 0 751n {vrow} 900n {vrow} 901n 0)
RPHR phrsrc phr 1k
VEN ensrc 0 PWL(0 0 505n 0 506n {vdd_lv} 695n {vdd_lv} 696n 0 940n 0 941n {vdd_lv} [expr {$ramp_end + 20}]n {vdd_lv} [expr {$ramp_end + 21}]n 0)
REN ensrc enable 1k
* Enable rises while CLK is high, so that the first evaluation is a whole one.
* Evaluation starts at each falling edge, 26.25 ns + k 62.5 ns.
[clock $stop]

* Device under test
XREADOUT col vbn vbc phs phr vcm vrefp vrefn clk enable
+ [controls p]
+ [controls n]
+ outp outn vdd_lv 0 filcount_readout
XLOADP outp 0 cparasitic c=5f
XLOADN outn 0 cparasitic c=5f

* SR latch
* outp starts high in both runs, so that the negative row's first decision
* is a fall.
.ic v(outp)=1 v(outn)=0

* DAC words
* The row takes 511 on the P side and 512 on the N side, and the ramp 1023
* and 0, set at 800 ns while both sides are clamped. Each control swings
* through 1 kOhm."
    foreach {side row ramp} {p 511 1023 n 512 0} {
        set name [string toupper $side]
        for {set k 13} {$k >= 0} {incr k -1} {
            set first [level $row $k]
            set second [level $ramp $k]
            if {$first eq $second} {
                puts "V$name$k s$side$k 0 $first"
            } else {
                puts "V$name$k s$side$k 0 PWL(0 $first 800n $first 801n $second)"
            }
            puts "R$name$k s$side$k d$side$k 1k"
        }
    }
    puts $noise_copy
    puts ".save v(xreadout.hold_p) v(xreadout.hold_n) v(clk) v(outp) v(outn) v(xreadout.xcomp.left) v(xreadout.xcomp.left_drain) i(VDDL) v(noise_out)
.control
* Points come every 0.05 ns and steps are at most 0.2 ns, so that the
* decision time holds within 0.2 ns of a 0.05 ns run.
* Positive row
tran 0.05n ${release_stop}n 0 0.2n
let vdiff = v(xreadout.hold_p) - v(xreadout.hold_n)
meas tran vpos find vdiff at=500n
let vpos_mv = vpos*1e3
echo \"input_pos_mv = \$&vpos_mv\"
* Decisions read at the rising clock edges
let correct = 0
[decisions {557.5n 620n 682.5n} >]
set positive = \"\$&correct\"
* Difference left by the release with the ramp's words
meas tran vrelease find vdiff at=[expr {$release_stop - 1}]n
let release_mv = vrelease*1e3
echo \"release_mv = \$&release_mv\"
let negated = -vrelease
set shift = \"\$&negated\"
[supply_and_window VDDL xreadout. {50 180} {557.5 682.5} 495]
$noise_run
* Negative row and ramp, a run of its own
alterparam shift=\$shift
alterparam direction=-1
reset
tran 0.05n ${stop}n 0 0.2n
let vdiff = v(xreadout.hold_p) - v(xreadout.hold_n)
meas tran vneg find vdiff at=500n
let vneg_mv = vneg*1e3
echo \"input_neg_mv = \$&vneg_mv\"
let correct = \$positive
[decisions {557.5n 620n 682.5n} <]
echo \"correct_decisions = \$&correct\"
* Clock edge to output, with outp high before the negative decision
meas tran tclk when v(clk)=half fall=1 from=495n
meas tran tout when v(outp)=half fall=1 from=495n
let decision_ns = (tout - tclk)*1e9
echo \"decision_ns = \$&decision_ns\"
[offset 930]
.endc
.end"
}

if {$form eq "block"} {
    block_form
} else {
    readout_form
}
