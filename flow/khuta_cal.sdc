current_design khuta_cal

# CLOCKS
# clk is high for the 25 ns track phase. In calibration done rises a few ns
# after clk falls and falls just after clk rises, so it is a second clock of
# the same period, related to clk.
create_clock -name clk -period 100.0 -waveform {0.0 25.0} [get_ports clk]
create_clock -name done -period 100.0 -waveform {30.0 101.0} [get_ports done]

# cal reaches the capture gate latch while done is low, so that path borrows
# time and reads zero slack. The gating check at the AND gate bounds it.
set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]
set_clock_transition 0.2 [all_clocks]

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DRIVERS AND LOADS
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [all_inputs]
set_load 0.020 [all_outputs]

# DECISION
# d9 settles no later than done rises and holds until clk rises. It is
# captured by the same done edge that it comes with, so its latest arrival
# is one period after the previous done edge.
set_input_delay -clock done -max 100.0 [get_ports d9]
set_input_delay -clock done -min 70.0 [get_ports d9]

# STATIC AND ASYNCHRONOUS INPUTS
# rst_n, en and calen are synchronised or read as static levels, so they keep
# a bound of 20 ns and no hold check.
set asynchronous_inputs [get_ports {rst_n en calen}]
set_input_delay -clock clk 0.0 $asynchronous_inputs
set_max_delay 20.0 -ignore_clock_latency -from $asynchronous_inputs
set_false_path -hold -from $asynchronous_inputs

# OUTPUTS
# Trim, cal and caldone must settle within 20 ns of clk rising, before the
# comparator is next clocked.
set_output_delay -clock clk -max 80.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
