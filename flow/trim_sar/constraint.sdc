current_design trim_sar

# CLOCK
set period 1000.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
set_input_transition 1.0 [get_ports clk]   ;# trk edge from the clock generator

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# COMPARATOR
# The host latch is strobed 11 ns before the trk edge and is given 5 ns to
# resolve, so cmp has 6 ns at most. It holds its decision until the next strobe.
set strobe [expr {$period - 11.0}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [get_ports {cmp rst_n}]
set_input_delay -clock clk -max [expr {$strobe + 5.0}] [get_ports cmp]
set_input_delay -clock clk -min $strobe [get_ports cmp]

# RESET
# rst_n is released on no particular trk edge, which is safe because only
# wait_count[0] moves on the first edge after the release. Its path to the
# registers is bounded rather than clocked.
set_input_delay -clock clk 0.0 [get_ports rst_n]
set_max_delay 10.0 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# OUTPUTS
# The trim lines switch the DAC at the start of track and are given 100 ns,
# well ahead of hold at 530 ns. cal_busy and done are read by the host on trk.
set outputs [all_outputs]
set_load 0.05 $outputs
set_output_delay -clock clk -max [expr {$period - 100.0}] $outputs
set_output_delay -clock clk -min 0.0 $outputs
