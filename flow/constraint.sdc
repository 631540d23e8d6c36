# LIMOS logic: 20 MHz, port budgets against the clock tree's mean arrival
source /opt/signoff/sdc.tcl

set clk_period 50.0
set io_pct 0.2

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Ports
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

set sync_inputs [get_ports {start range gain_fine[*] offset_fine[*] gain_fast[*] offset_fast[*]}]
set async_inputs [get_ports {rst_n cmp}]

set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max [expr {$clk_period * $io_pct}] $sync_inputs
set_input_delay {*}$outside -min 0.0 $sync_inputs
set_output_delay {*}$outside -max [expr {$clk_period * $io_pct}] [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]

# cmp is the comparator's and reaches only the two-flop synchroniser; rst_n asserts and
# releases at any time, and after a release only count[0] moves in the first clock.
# Neither has a clock: the bound keeps their nets short, and there is no hold check.
set_input_delay -clock clk 0.0 $async_inputs
set_max_delay 10.0 -ignore_clock_latency -from $async_inputs
set_false_path -hold -from $async_inputs

# On-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05
