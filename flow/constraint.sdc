# ------------------------------------------------------------------------------
# constraint.sdc    phase sequencer timing at 1 MHz
# ------------------------------------------------------------------------------

current_design phase_sequencer

set period     1000
set input_max  200
set output_max [expr {$period - 50}]
set inputs     [get_ports {rst_n range[*] trip}]
set outputs    [get_ports {rst clamp sample valid over}]

# Clock
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# Ports
# rst_n is taken as released on the same clock, within a fifth of the period,
# so that every register leaves reset on one edge, and range as driven by a
# controller on that clock with the same delays. trip comes from the detector's
# latch, which is set only while clamp or sample is high and cleared while rst
# is high. It is steady through the last cycle of a frame, when over takes it,
# and moves again only after rst rises, so the same delays hold for it. The
# phase outputs drive the front end's switch gates, which must see each edge
# within 50 ns of the clock edge at clk, the tolerance of the transistor-level
# edge check. The switches hold nothing, so the minimum delays are 0.
set_input_delay  -max $input_max  -clock clk $inputs
set_input_delay  -min 0           -clock clk $inputs
set_output_delay -max $output_max -clock clk $outputs
set_output_delay -min 0           -clock clk $outputs

# Drive and load
# The load is a few switch gates, a local inverter and their route.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_load 0.02 $outputs

# Derate
set_timing_derate -early 0.95
set_timing_derate -late  1.05
