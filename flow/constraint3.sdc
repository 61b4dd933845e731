# CISTAP 3-bit control logic constraints

set period 20.0
set scan_inputs [get_ports {rst_n scan_en scan_in}]
set scan_outputs [get_ports {scan_out trim0[*] trim1[*] trim2[*] trim3[*] trim4[*] trim5[*]}]

# tester scan clock, 50 MHz
create_clock -name scan_clk -period $period [get_ports scan_clk]
set_clock_uncertainty -setup 0.2 [get_clocks scan_clk]
set_clock_uncertainty -hold 0.05 [get_clocks scan_clk]

# tester drive and macro loads
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# scan inputs valid from 4 ns after an edge to 6 ns before the next
set_input_delay -clock scan_clk -max [expr {$period - 6.0}] $scan_inputs
set_input_delay -clock scan_clk -min 4.0 $scan_inputs

# scan_out and the trim buses read 9 ns after the launching edge
set_output_delay -clock scan_clk -max [expr {$period - 9.0}] $scan_outputs
set_output_delay -clock scan_clk -min 0.0 $scan_outputs

# phase word to the switch gates of both stages
# The phase word is asynchronous to scan_clk, so the decoder keeps only its
# 2 ns bound, with no hold check.
set selects [get_ports {sel[*] sel180[*]}]
set_input_delay -clock scan_clk 0.0 [get_ports {phase[*]}]
set_output_delay -clock scan_clk 0.0 $selects
set_max_delay 2.0 -ignore_clock_latency -from [get_ports {phase[*]}] -to $selects
set_false_path -hold -from [get_ports {phase[*]}] -to $selects

# 5 % on cells and nets, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05
