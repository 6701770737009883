# ----------------------------------------------------------------
# constraint.sdc  timing constraints of the sequencer
# ----------------------------------------------------------------

current_design duira_sequencer

set period   1000.0
set io_delay 200.0

# clock
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2  [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# derate
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# inputs
# start and rst_n are asynchronous and enter through two-flop
# synchronisers, and amp, width, gap and anodic_first are held steady
# around start. Their delays stand for a host bus launched from the same
# clock.
set inputs [get_ports {rst_n start amp[*] width[*] gap[*] anodic_first}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_input_delay -max $io_delay                -clock clk $inputs
set_input_delay -min [expr {$io_delay / 2.0}] -clock clk $inputs

# fanout
# The library sets no fanout limit, so one is set here for repair and for
# the report's fanout check.
set_max_fanout 16 [current_design]

# outputs
set_load 0.005 [all_outputs]
set_output_delay -max $io_delay -clock clk [all_outputs]
set_output_delay -min 0.0       -clock clk [all_outputs]
