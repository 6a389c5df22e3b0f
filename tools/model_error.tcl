# ==============================================================================
# model_error.tcl  Model signal code against the transistor column
# ==============================================================================
# The signal code is the code at 20 events less the code at 0 events. The
# error is the model's signal less the transistors', as a magnitude in
# percent of the transistors' signal.

namespace eval model_error {}

proc model_error::percent {model_zero model_twenty column_zero column_twenty} {
    foreach value [list $model_zero $model_twenty $column_zero $column_twenty] {
        if {![string is double -strict $value]} {
            error "model_error: '$value' is not a number"
        }
    }
    set column_signal [expr {$column_twenty - $column_zero}]
    if {$column_signal <= 0} {
        error "model_error: the transistor column's code does not rise with events ($column_zero to $column_twenty)"
    }
    set model_signal [expr {$model_twenty - $model_zero}]
    return [expr {abs($model_signal - $column_signal) / double($column_signal) * 100.0}]
}
