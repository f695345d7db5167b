current_design pilot_logic

# CLOCKS
# trk and hld come from one host timebase with hld rising 540 ns after trk, so
# they are related and cal_busy is timed from trk into the sequencer on hld with
# its real 540 ns.
set period 1000.0
create_clock -name trk -period $period -waveform {0.0 530.0} [get_ports trk]
create_clock -name hld -period $period -waveform {540.0 990.0} [get_ports hld]
set clocks [get_clocks {trk hld}]
set_clock_uncertainty -setup 0.25 $clocks
set_clock_uncertainty -hold 0.05 $clocks
set_input_transition 1.0 [get_ports {trk hld}]   ;# edges from the clock generator

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# COMPARATOR
# The host latch is strobed 11 ns before the trk edge and is given 5 ns to
# resolve, so cmp has 6 ns at most. It holds its decision until the next strobe.
set strobe [expr {$period - 11.0}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [get_ports {cmp rst_n mask[*] fixed channel[*]}]
set_input_delay -clock trk -max [expr {$strobe + 5.0}] [get_ports cmp]
set_input_delay -clock trk -min $strobe [get_ports cmp]

# CHANNEL SETTINGS
# The host changes mask, fixed and channel within 10 ns of the trk edge. A change
# close to the hld edge could register two selects at once, so they are timed
# into hld like cal_busy.
set settings [get_ports {mask[*] fixed channel[*]}]
set_input_delay -clock trk -max 10.0 $settings
set_input_delay -clock trk -min 0.0 $settings

# RESET
# rst_n is released on no particular edge, which is safe because only
# wait_count[0] moves on the first trk edge after the release and no sequencer
# register moves while cal_busy is high. Its path to the registers is bounded
# rather than clocked.
set_input_delay -clock trk 0.0 [get_ports rst_n]
set_max_delay 10.0 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# OUTPUTS
# The trim lines switch the DAC at the start of track and are given 100 ns,
# well ahead of hold at 530 ns. cal_busy and done are read by the host on trk.
# The selects are given 100 ns after hld, well ahead of the next track, and
# held_channel and held_valid are read at the strobe.
set_load 0.05 [all_outputs]
set search_outputs [get_ports {trim[*] half quarter cal_busy done}]
set_output_delay -clock trk -max [expr {$period - 100.0}] $search_outputs
set_output_delay -clock trk -min 0.0 $search_outputs
set select_outputs [get_ports {sel[*] short held_channel[*] held_valid}]
set_output_delay -clock hld -max [expr {$period - 100.0}] $select_outputs
set_output_delay -clock hld -min 0.0 $select_outputs
