# ==============================================================================
# step_fit.tcl  Shrinking counter step fitted to counter levels
# ==============================================================================
# The step falls linearly with the count, dV(k) = step0 (1 - k/n_sat) for the
# k-th event from 0, so the level after n events is
#   V(n) = V0 - step0 (n - n (n - 1) / (2 n_sat)),
# a parabola in n. A least-squares parabola through the levels gives step0
# and n_sat.

namespace eval step_fit {}

# ------------------------------------------------------------------------------
# Least-squares parabola a + b n + c n^2
# ------------------------------------------------------------------------------

proc step_fit::parabola {counts levels} {
    set size [llength $counts]
    if {$size != [llength $levels]} {
        error "step_fit: [llength $levels] levels for $size counts"
    }
    if {$size < 4} {
        error "step_fit: $size levels, at least 4 are needed"
    }
    foreach value [concat $counts $levels] {
        if {![string is double -strict $value]} {
            error "step_fit: '$value' is not a number"
        }
    }

    # Normal equations on counts centred at their mean, for conditioning
    set mean 0.0
    foreach n $counts { set mean [expr {$mean + $n}] }
    set mean [expr {$mean / $size}]
    for {set i 0} {$i < 3} {incr i} {
        for {set j 0} {$j < 4} {incr j} { set m($i,$j) 0.0 }
    }
    foreach n $counts v $levels {
        set x [expr {$n - $mean}]
        set powers [list 1.0 $x [expr {$x * $x}]]
        for {set i 0} {$i < 3} {incr i} {
            for {set j 0} {$j < 3} {incr j} {
                set m($i,$j) [expr {$m($i,$j) + [lindex $powers $i] * [lindex $powers $j]}]
            }
            set m($i,3) [expr {$m($i,3) + [lindex $powers $i] * $v}]
        }
    }

    # Gaussian elimination with partial pivoting
    for {set column 0} {$column < 3} {incr column} {
        set pivot $column
        for {set row [expr {$column + 1}]} {$row < 3} {incr row} {
            if {abs($m($row,$column)) > abs($m($pivot,$column))} { set pivot $row }
        }
        if {abs($m($pivot,$column)) < 1e-300} {
            error "step_fit: the counts do not span a parabola"
        }
        for {set j 0} {$j < 4} {incr j} {
            set swap $m($column,$j)
            set m($column,$j) $m($pivot,$j)
            set m($pivot,$j) $swap
        }
        for {set row 0} {$row < 3} {incr row} {
            if {$row == $column} continue
            set factor [expr {$m($row,$column) / $m($column,$column)}]
            for {set j $column} {$j < 4} {incr j} {
                set m($row,$j) [expr {$m($row,$j) - $factor * $m($column,$j)}]
            }
        }
    }
    set p0 [expr {$m(0,3) / $m(0,0)}]
    set p1 [expr {$m(1,3) / $m(1,1)}]
    set p2 [expr {$m(2,3) / $m(2,2)}]

    # Back from centred counts
    set a [expr {$p0 - $p1 * $mean + $p2 * $mean * $mean}]
    set b [expr {$p1 - 2.0 * $p2 * $mean}]
    return [list $a $b $p2]
}

# ------------------------------------------------------------------------------
# step0, n_sat and the fit's residual
# ------------------------------------------------------------------------------

# Levels fall with the count. A step that does not shrink within 1e9 events
# is given n_sat = 1e9, which the model treats as a constant step.
proc step_fit::measure {counts levels} {
    lassign [step_fit::parabola $counts $levels] a b c
    set step0 [expr {-($b + $c)}]
    if {$step0 <= 0.0} {
        error "step_fit: levels do not fall with the count (first step $step0)"
    }
    if {abs($c) < $step0 / 2e9} {
        set saturation 1e9
    } else {
        set saturation [expr {$step0 / (2.0 * $c)}]
    }
    set square 0.0
    foreach n $counts v $levels {
        set fitted [expr {$a + $b * $n + $c * $n * $n}]
        set square [expr {$square + ($v - $fitted) ** 2}]
    }
    set residual [expr {sqrt($square / [llength $counts])}]
    return [dict create level0 $a step0 $step0 saturation $saturation residual $residual]
}
