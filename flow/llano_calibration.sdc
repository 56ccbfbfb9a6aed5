#------------------------------------------------------------------------------
# llano_calibration.sdc  clocks and ports of the calibration logic
#------------------------------------------------------------------------------

# clocks
create_clock -name REF -period 31.25 [get_ports ref_clk]
create_clock -name PRE -period 4.5   [get_ports pre]
set_clock_uncertainty 0.1 [all_clocks]

# REF and PRE have separate sources. Only the gate and its acknowledge cross,
# through two flops each, and the count bus, which REF reads while the PRE
# counter is frozen.
set_clock_groups -asynchronous -group REF -group PRE

# port loads
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]
set_max_transition 0.75 [current_design]

# The reset is asserted without a clock and released through the logic's
# reset synchronisers, so no path from rst_n is timed.
set_false_path -from [get_ports rst_n]

# The outputs set the DAC, ring and V-to-I switches, which settle for 16 REF cycles
set_output_delay -clock REF -max 6.0 [all_outputs]
set_output_delay -clock REF -min 0.0 [all_outputs]

# corner spread
set_timing_derate -early 0.95
set_timing_derate -late  1.05
