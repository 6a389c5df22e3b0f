#!/usr/bin/env tclsh
# ==============================================================================
# model.tcl  Real-number column model against the transistor column
# ==============================================================================
# At one corner, the bench takes the model's parameters from its own block
# runs (the strip's CDAC and sampler capacitances, the noise deck, a 60-event
# step), simulates one row of the transistor column at 20 and at 0 events,
# runs the model in Icarus and prints code20_error_pct and poisson_peaks. Any
# failed simulation or unread figure ends the bench with a non-zero status.

set root [pwd]
set tools [file join $root tools]
source [file join $tools figures.tcl]
source [file join $tools step_fit.tcl]
source [file join $tools peaks.tcl]
source [file join $tools model_error.tcl]
source [file join $tools capacitors.tcl]

# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------

set reference_v 0.25
set exposures 20000
set mean_events 5
set highest_peak 10
set saturation_run 60

proc fail {message} {
    puts stderr "model: $message"
    exit 1
}

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER} {
    if {![info exists env($name)] || $env($name) eq ""} {
        fail "$name is not set"
    }
}
set work $env(SIGNOFF_DIR)
set header $env(SIGNOFF_HEADER)
set netlist $env(SIGNOFF_NETLIST)
foreach path [list $header $netlist] {
    if {![file readable $path]} {
        fail "cannot read $path"
    }
}

# A nominal run has no seed. The model's own draws take 1 there.
set seed 1
if {[info exists env(SIGNOFF_SEED)] && $env(SIGNOFF_SEED) ne ""} {
    set seed $env(SIGNOFF_SEED)
}
if {![string is integer -strict $seed]} {
    fail "SIGNOFF_SEED '$seed' is not an integer"
}

# ------------------------------------------------------------------------------
# Files
# ------------------------------------------------------------------------------

proc contents {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# ------------------------------------------------------------------------------
# Netlist of the corner
# ------------------------------------------------------------------------------

# Lines of one subcircuit, continuations joined
proc subcircuit {text name} {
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
            lappend lines $line
        }
    }
    error "no subcircuit $name in the netlist"
}

set netlist_text [contents $netlist]
set cells {}
foreach {- name} [regexp -all -inline -line {^\.subckt\s+(\S+)} $netlist_text] {
    lappend cells $name
}

# An extracted tile names its inner nets xa0_c, a schematic tile xa0.c.
if {[catch {subcircuit $netlist_text filcount_tile} tile]} {
    fail $tile
}
set tile_extracted [expr {[string first " xa0_c " " [join $tile { }] "] >= 0}]

# An extracted strip names its inner nets xcomp_right_drain, a schematic
# strip xcomp.right_drain.
if {[catch {subcircuit $netlist_text filcount_readout} strip]} {
    fail $strip
}
set strip_extracted [regexp -nocase {\mxdacp_lsbside\M} [join $strip " "]]

# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

# Inline the includes under $ROOT, as signoff does for a plain deck. A
# listed cell comes from the corner's netlist, so its own file is dropped.
# Probes inside an extracted cell take its flat names.
proc expand {path} {
    global root cells tile_extracted strip_extracted
    set lines {}
    foreach line [split [contents $path] "\n"] {
        if {[regexp -nocase {^\.include\s+\$ROOT/(\S+)} $line -> relative]} {
            set cell [file rootname [file tail $relative]]
            if {[string match spice/* $relative] && [lsearch -exact $cells $cell] >= 0} {
                continue
            }
            lappend lines "* $relative"
            lappend lines [expand [file join $root $relative]]
            continue
        }
        set line [string map [list {$ROOT/build/rtl/filcount_sar_cosim.vvp} ./cosim.vvp {$ROOT} $root] $line]
        if {$tile_extracted} {
            set line [regsub -all {\.x([ab][01])\.([a-z0-9_]+)} $line {.x\1_\2}]
        }
        if {$strip_extracted} {
            set line [regsub -all {\mxreadout\.(x[a-z0-9_]+)\.([a-z0-9_]+)} $line {xreadout.\1_\2}]
        }
        lappend lines $line
    }
    return [join $lines "\n"]
}

# Deck from a template: title, corner header, cells, then the template
proc write_deck {name template} {
    global work header netlist
    set text "$name of the model bench\n.include $header\n.include $netlist\n"
    append text [expand $template] "\n"
    set path [file join $work $name.sp]
    write_file $path $text
    return $path
}

# ngspice needs the kit's device models, which its start-up file loads.
proc write_spiceinit {} {
    global work env
    set kit [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
    set osdi [file join $kit ihp-sg13g2 libs.tech ngspice osdi]
    set text ""
    foreach model {psp103 psp103_nqs r3_cmc mosvar} {
        append text "osdi [file join $osdi $model.osdi]\n"
    }
    append text "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n"
    write_file [file join $work .spiceinit] $text
}

# One ngspice run. Its log must name no error and no failed measure.
proc simulate {name} {
    global work env
    set deck [file join $work $name.sp]
    set log [file join $work $name.log]
    set env(PDK) ihp-sg13g2
    set started [clock seconds]
    # ngspice reads the start-up file of the folder that it runs in.
    set here [pwd]
    cd $work
    set status [catch {exec ngspice -b $deck <@stdin >$log 2>@1} message]
    cd $here
    set seconds [expr {[clock seconds] - $started}]
    if {$status} {
        fail "$name: ngspice stopped ($message), see $log"
    }
    set text [contents $log]
    foreach pattern {{(?i)^\s*error} {(?i)meas.*failed} {(?i)timestep too small}
                     {(?i)simulation interrupted} {(?i)doAnalyses}} {
        if {[regexp -line $pattern $text match]} {
            fail "$name: '[string trim $match]' in $log"
        }
    }
    puts "${name}_seconds = $seconds"
    return $log
}

proc read_figures {log names} {
    if {[catch {figures::read $log $names} values]} {
        fail $values
    }
    return $values
}

# ------------------------------------------------------------------------------
# CDAC capacitances of the corner
# ------------------------------------------------------------------------------

# Every capacitor is copied alone onto a source of its own, so each keeps its
# own mismatch draw. The strip holds both sides, read flat in either form.
proc capacitors {} {
    global netlist_text
    if {[catch {capacitors::of [capacitors::flatten $netlist_text filcount_readout]} found]} {
        fail $found
    }
    return $found
}

proc write_capacitance_deck {found} {
    global work header netlist
    set text "capacitances of the model bench\n.include $header\n.include $netlist\n"
    append text ".options num_threads=1\n\n* one source a capacitor\n"
    set index 0
    foreach capacitor $found {
        lassign $capacitor side element model parameters
        append text "V$index t$index 0 DC 0 AC 1\n"
        if {$model eq "C"} {
            append text "C$index t$index 0 [lindex $parameters 0]\n"
        } else {
            append text "XC$index t$index 0 $model $parameters\n"
        }
        incr index
    }
    append text "\n.control\nac lin 1 1meg 1meg\n"
    for {set i 0} {$i < $index} {incr i} {
        append text "let c$i = abs(imag(i(v$i)))/(2*pi*1e6)*1e15\n"
        append text "echo \"capacitance_$i = \$&c$i\"\n"
    }
    append text ".endc\n.end\n"
    write_file [file join $work model_capacitance.sp] $text
}

# Capacitance of each side and element in fF, from the AC run
proc measure_capacitances {} {
    set found [capacitors]
    write_capacitance_deck $found
    set log [simulate model_capacitance]
    set names {}
    for {set i 0} {$i < [llength $found]} {incr i} {
        lappend names capacitance_$i
    }
    set values [read_figures $log $names]
    set sums [dict create]
    set i 0
    foreach capacitor $found {
        lassign $capacitor side element
        set key [list $side $element]
        set sum [expr {[dict exists $sums $key] ? [dict get $sums $key] : 0.0}]
        dict set sums $key [expr {$sum + [dict get $values capacitance_$i]}]
        incr i
    }
    # A schematic strip carries no wiring, so its parasitic and top loads are 0.
    foreach side {p n} {
        foreach element {parasitic top} {
            if {![dict exists $sums [list $side $element]]} {
                dict set sums [list $side $element] 0.0
            }
        }
        foreach element {d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 bridge dummy sample} {
            if {![dict exists $sums [list $side $element]]} {
                fail "the netlist has no capacitor for element $element of side $side"
            }
        }
    }
    return $sums
}

# ------------------------------------------------------------------------------
# Load on the hold node from the LSB
# ------------------------------------------------------------------------------

# The noise deck takes the LSB from the N side's hold node with the controls
# that its VDN sources hold at {dl} and VREFP driven. The load, all that the
# hold node carries outside the CDAC, is what makes the array give that LSB.
proc idle_controls {} {
    global root
    set controls {}
    foreach line [split [contents [file join $root benches noise.sp]] "\n"] {
        if {[regexp {^VDN([0-9]+)\s+\S+\s+0\s+\{dl\}\s*$} $line -> k]} {
            lappend controls $k
        }
    }
    if {[llength $controls] == 0} {
        fail "the noise deck holds no N-side control high, so the LSB names no word"
    }
    return $controls
}

# One side's hold-node total C_HH for a measured LSB. The noise deck takes
# the move of the hold node under its idle word as 256 LSB, so
#   256 lsb / VREFP = C_LL Q_idle / (C_HH C_LL - C_B^2).
proc hold_total {capacitances side controls lsb_v} {
    global reference_v
    set c [dict create]
    dict for {key value} $capacitances {
        lassign $key key_side element
        if {$key_side eq $side} { dict set c $element $value }
    }
    set c_ll [expr {[dict get $c bridge] + [dict get $c dummy] + [dict get $c parasitic]}]
    for {set k 0} {$k < 5} {incr k} {
        set c_ll [expr {$c_ll + [dict get $c d$k]}]
    }
    set q_idle 0.0
    foreach k $controls {
        set q_idle [expr {$q_idle + [dict get $c d$k]}]
    }
    set c_b [dict get $c bridge]
    return [expr {$q_idle * $reference_v / (256.0 * $lsb_v) + $c_b * $c_b / $c_ll}]
}

# CDAC file of the converter, "side element capacitance_fF" a line. Both
# sides take the N side's load outside its sampling capacitor.
proc write_cdac_file {capacitances lsb_v path} {
    set controls [idle_controls]
    set hold [hold_total $capacitances n $controls $lsb_v]
    set array [expr {[dict get $capacitances {n bridge}] + [dict get $capacitances {n top}]}]
    for {set k 5} {$k < 14} {incr k} {
        set array [expr {$array + [dict get $capacitances [list n d$k]]}]
    }
    set other [expr {$hold - $array - [dict get $capacitances {n sample}]}]
    if {$other < 0} {
        fail [format "the LSB of %.4g mV needs %.1f fF less than C_S on the hold node" \
                  [expr {$lsb_v * 1e3}] [expr {-$other}]]
    }
    set text ""
    foreach side {p n} {
        foreach element {d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 bridge dummy parasitic top} {
            append text [format "%s %s %.6f\n" $side $element [dict get $capacitances [list $side $element]]]
        }
        set load [expr {[dict get $capacitances [list $side sample]] + $other}]
        append text [format "%s load %.6f\n" $side $load]
    }
    write_file $path $text
    return $other
}

# ------------------------------------------------------------------------------
# Model in Icarus
# ------------------------------------------------------------------------------

proc run_model {parameters cdac histogram} {
    global root work
    set sources {}
    foreach name {model/filcount_model_tb.sv model/filcount_column.sv
                  model/filcount_converter.sv rtl/filcount_sar.sv} {
        lappend sources [file join $root $name]
    }
    set options [list -g2012 -o [file join $work model.vvp] \
                     "-DCDAC=\"$cdac\"" "-DHISTOGRAM=\"$histogram\""]
    dict for {name value} $parameters {
        lappend options "-Pfilcount_model_tb.$name=$value"
    }
    set log [file join $work model_compile.log]
    if {[catch {exec iverilog {*}$options {*}$sources >$log 2>@1} message]} {
        fail "iverilog stopped ($message), see $log"
    }
    set log [file join $work model_run.log]
    set started [clock seconds]
    if {[catch {exec vvp -n [file join $work model.vvp] >$log 2>@1} message]} {
        fail "vvp stopped ($message), see $log"
    }
    if {[regexp -line {(?i)^.*(fatal|error).*$} [contents $log] match]} {
        fail "model: '$match' in $log"
    }
    puts "model_seconds = [expr {[clock seconds] - $started}]"
    return $log
}

# ------------------------------------------------------------------------------
# Block runs at the corner
# ------------------------------------------------------------------------------

write_spiceinit

# CDAC and sampler capacitances
set capacitances [measure_capacitances]

# gains, LSB and noise terms from the noise deck
write_deck model_noise [file join $root benches noise.sp]
set noise [read_figures [simulate model_noise] {
    step_mv follower_gain sampler_gain lsb_mv
    reset_events readout_events clamp_events comparator_uv}]
dict with noise {}
set pixel_noise [expr {sqrt($reset_events**2 + $readout_events**2 + $clamp_events**2)}]

# step and its saturation over 60 events
write_deck model_step [file join $root benches model_step.sp]
set names {}
set counts {}
for {set n 0} {$n <= $saturation_run} {incr n} {
    lappend names level_$n
    lappend counts $n
}
set levels_read [read_figures [simulate model_step] $names]
set levels {}
foreach name $names {
    lappend levels [dict get $levels_read $name]
}
if {[catch {step_fit::measure $counts $levels} fit]} {
    fail $fit
}

# ------------------------------------------------------------------------------
# Transistor column at 20 and at 0 events
# ------------------------------------------------------------------------------

set cosimulation [file join $root build rtl filcount_sar_cosim.vvp]
if {![file exists $cosimulation]} {
    fail "no $cosimulation, run make build first"
}
# Link the image into the run folder and name it there. ngspice folds the
# netlist to lower case, so a root path with capitals would not open.
file delete -force [file join $work cosim.vvp]
file link -symbolic [file join $work cosim.vvp] $cosimulation
write_deck model_column [file join $root benches model_column.sp]
set column [read_figures [simulate model_column] {
    column_code_0 column_code_20 column_step_mv hold_signal_mv}]

# ------------------------------------------------------------------------------
# Model
# ------------------------------------------------------------------------------

set cdac [file join $work cdac.txt]
set histogram [file join $work histogram.txt]
set other_ff [write_cdac_file $capacitances [expr {$lsb_mv * 1e-3}] $cdac]
set parameters [dict create \
    STEP_MV       [format %.9e [expr {[dict get $fit step0] * 1e3}]] \
    SATURATION    [format %.9e [dict get $fit saturation]] \
    FOLLOWER_GAIN [format %.9e $follower_gain] \
    SAMPLER_GAIN  [format %.9e $sampler_gain] \
    NOISE_EVENTS  [format %.9e $pixel_noise] \
    REFERENCE_V   [format %.9e $reference_v] \
    COMPARATOR_UV [format %.9e $comparator_uv] \
    SEED          $seed \
    EXPOSURES     $exposures \
    MEAN_EVENTS   $mean_events]
set model [read_figures [run_model $parameters $cdac $histogram] {model_code_0 model_code_20}]

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

set model_zero [dict get $model model_code_0]
set model_twenty [dict get $model model_code_20]
if {[catch {
    set error_pct [model_error::percent $model_zero $model_twenty \
                       [dict get $column column_code_0] [dict get $column column_code_20]]
    set spacing [expr {($model_twenty - $model_zero) / 20.0}]
    set peaks [peaks::resolved [peaks::read_histogram $histogram] $model_zero $spacing $highest_peak]
} message]} {
    fail $message
}

puts [format "model_step_mv = %.5f" [expr {[dict get $fit step0] * 1e3}]]
puts [format "model_saturation_events = %.1f" [dict get $fit saturation]]
puts [format "model_fit_residual_uv = %.2f" [expr {[dict get $fit residual] * 1e6}]]
puts [format "model_noise_events = %.4f" $pixel_noise]
puts [format "model_other_load_ff = %.2f" $other_ff]
puts "model_code_0 = $model_zero"
puts "model_code_20 = $model_twenty"
puts "column_code_0 = [dict get $column column_code_0]"
puts "column_code_20 = [dict get $column column_code_20]"
puts [format "column_step_mv = %.5f" [dict get $column column_step_mv]]
puts [format "code20_error_pct = %.3f" $error_pct]
puts "poisson_peaks = $peaks"
