# ==============================================================================
# constraint.sdc  Clock, derate and port budgets of the SAR control
# ==============================================================================

current_design filcount_sar

# Clock
set clock_period 62.5
create_clock -name clk -period $clock_period [get_ports clk]

# Derate at both library corners
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# Comparator
# The latch decides after the falling edge and within 25 ns of it, so the
# decision arrives between half a period and 25 ns later.
set_input_delay -clock clk -max [expr {$clock_period / 2 + 25.0}] [get_ports comparator]
set_input_delay -clock clk -min [expr {$clock_period / 2}]        [get_ports comparator]

# Start and reset
set_input_delay -clock clk [expr {0.2 * $clock_period}] [get_ports {start reset_n}]

# Outputs
# DAC controls must settle before the comparator's next decision, at the
# falling edge, so every output gets half a period.
set_output_delay -clock clk -max [expr {$clock_period / 2}] [all_outputs]
set_output_delay -clock clk -min 0.0                        [all_outputs]

# Drive and load
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [delete_from_list [all_inputs] [get_ports clk]]
set_load 0.005 [all_outputs]
