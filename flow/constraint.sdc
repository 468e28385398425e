# Calibration logic constraints

current_design mic_cal

# Clock
# The period sits on the create_clock line because the platform reads ABC's target from it.
create_clock -name clk -period 1000 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Port drive and load
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {clk rst_n}]
set_driving_cell -lib_cell sg13g2_inv_1 -pin Y [get_ports cmp]
set_load 0.01 [all_outputs]

# Reset from the SoC
# rst_n is taken as released by a register on clk, and its release is timed by the recovery and
# removal checks. A release that misses an edge only delays the calibration by one cycle, because
# on the first edge after reset every register but the lowest count bit keeps its reset value.
set_input_delay -clock clk -max 200 [get_ports rst_n]
set_input_delay -clock clk -min 0 [get_ports rst_n]

# Controls to the level shifters and code to the SoC
set_output_delay -clock clk -max 200 [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]

# Comparator decision
# cmp crosses from the avdd domain with no synchronizer, so every path from it is false. The
# comparator's SR latch sets cmp after the strobe rises and clears it when autozero rises, and both
# are registered outputs, so cmp moves only well after a clock edge and settles long before the
# next one. The code register decides on the edge one cycle after the strobe ends.
set_input_delay -clock clk 0 [get_ports cmp]
set_false_path -from [get_ports cmp]
