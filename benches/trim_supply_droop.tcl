set bench trim_supply_droop
set root [pwd]
source [file join $root benches trim_common.tcl]
require_environment
set work $::env(SIGNOFF_DIR)
set vvp [build_search $root $work]

# RAIL AND HOST CLOCKS
# The rail falls from 1.98 V to 1.62 V between 23 and 24 us, after the search has
# ended. Each clock is the rail times a unit pulse, written as a piecewise-linear
# source at the corners of both. A behavioural source that multiplied the two made
# the deck take about nine times the CPU (doc/cpu.rst).
set rail {0 1.98 23e-6 1.98 24e-6 1.62}
set stop 29e-6

# Level of a piecewise-linear time and value list at a time, held beyond its ends
proc level_at {points time} {
    set level [lindex $points 1]
    foreach {from low} [lrange $points 0 end-2] {to high} [lrange $points 2 end] {
        if {$time < $from} {
            break
        }
        set level [expr {$time >= $to ? $high : $low + ($high - $low) * ($time - $from) / ($to - $from)}]
    }
    return $level
}

# Corners of pulse(0 1 delay 1n 1n width 1u) up to the stop time
proc unit_corners {delay width} {
    set corners {}
    for {set cycle 0} {$cycle * 1e-6 + $delay < $::stop} {incr cycle} {
        set start [expr {$cycle * 1e-6 + $delay}]
        lappend corners $start 0 [expr {$start + 1e-9}] 1 \
            [expr {$start + 1e-9 + $width}] 1 [expr {$start + 2e-9 + $width}] 0
    }
    return $corners
}

proc rail_clock {delay width} {
    set corners [unit_corners $delay $width]
    set times [lsort -real -unique [concat 0 [dict keys $corners] [dict keys $::rail]]]
    set points {}
    foreach time $times {
        lappend points [format "%.6gn %.6g" [expr {$time * 1e9}] \
            [expr {[level_at $::rail $time] * [level_at $corners $time]}]]
    }
    return [join $points " "]
}

# DECK
set deck [file join $work droop.sp]
write_text $deck [string map [list @HEADER@ $::env(SIGNOFF_HEADER) @NETLIST@ $::env(SIGNOFF_NETLIST) \
        @ROOT@ $root @SEARCH@ [search_netlist $vvp 0.8] @RAIL@ $rail @TRK@ [rail_clock 0 529e-9] \
        @TRKE@ [rail_clock 0 524e-9] @HLD@ [rail_clock 540e-9 449e-9] \
        @STOP@ $stop] {trim_supply_droop: trim at 1.98 V, offset read after the rail falls to 1.62 V
.include @HEADER@
.include @NETLIST@
.include @ROOT@/circuits/sample_hold.spice

* FALLING RAIL, BIAS AND DEVICE UNDER TEST
* The load of the fixture. Host clocks, inputs and trim lines follow the rail.
Vsupply vdd 0 pwl(@RAIL@)
.include @ROOT@/benches/bias.inc
Xdut inp inn outp outn trk trke hld trim4 trim3 trim2 trim1 trim0 half quarter ibias ckn_p dlyn_p ready_p ready3_p ckn_n dlyn_n ready_n ready3_n vdd 0 sample_hold
XCLp outp 0 sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
XCLn outn 0 sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47

* CLOCKS ON THE RAIL
Vtrk trk_drive 0 pwl(@TRK@)
Rtrk trk_drive trk 50
Vtrke trke_drive 0 pwl(@TRKE@)
Rtrke trke_drive trke 50
Vhld hld_drive 0 pwl(@HLD@)
Rhld hld_drive hld 50

* 8 MV DIFFERENTIAL INPUT THROUGH 500 OHM
Bsigp sigp 0 V = v(vdd) / 2 + 4m
Bsign sign 0 V = v(vdd) / 2 - 4m
Rsp sigp inp 500
Rsn sign inn 500
@SEARCH@
* TRIM LINES
Bcode4 code4 0 V = v(vdd) * v(sar4)
Bcode3 code3 0 V = v(vdd) * v(sar3)
Bcode2 code2 0 V = v(vdd) * v(sar2)
Bcode1 code1 0 V = v(vdd) * v(sar1)
Bcode0 code0 0 V = v(vdd) * v(sar0)
Bcodeh codeh 0 V = v(vdd) * v(sarhalf)
Bcodeq codeq 0 V = v(vdd) * v(sarquarter)

* KLU solves the same matrix as the default sparse solver in less time.
.options reltol=1e-5 klu
.control
set num_threads=1
save v(vdd) v(outp) v(outn) v(sar4) v(sar3) v(sar2) v(sar1) v(sar0) v(sarhalf) v(sarquarter) v(sardone)
tran 5n @STOP@
let held = v(outp) - v(outn)
let code = 16 * v(sar4) + 8 * v(sar3) + 4 * v(sar2) + 2 * v(sar1) + v(sar0)
meas tran untrimmed find held at=15.989u
meas tran high find held at=22.989u
meas tran low find held at=28.989u
meas tran rail find v(vdd) at=28.989u
meas tran final_code find code at=22.5u
meas tran final_half find v(sarhalf) at=22.5u
meas tran final_quarter find v(sarquarter) at=22.5u
meas tran final_done find v(sardone) at=22.5u
echo "figure untrimmed_v = $&untrimmed"
echo "figure high_v = $&high"
echo "figure low_v = $&low"
echo "figure rail_v = $&rail"
echo "figure final_code = $&final_code"
echo "figure final_half = $&final_half"
echo "figure final_quarter = $&final_quarter"
echo "figure final_done = $&final_done"
.endc
.end
}]

# SIMULATION
set figures [run_deck $deck [file join $work droop.log] \
    {untrimmed_v high_v low_v rail_v final_code final_half final_quarter final_done}]

# CHECKS
if {[dict get $figures final_done] < 0.5 || [dict get $figures final_quarter] < 0.5} {
    fail "the search had not ended with quarter on at 22.5 us"
}
if {abs([dict get $figures rail_v] - 1.62) > 1e-3} {
    fail "the rail is not at 1.62 V when the offset is read"
}

puts [format "offset_untrimmed_mv = %.4f" [expr {[dict get $figures untrimmed_v] * 1e3}]]
puts [format "offset_1v98_mv = %.4f" [expr {[dict get $figures high_v] * 1e3}]]
puts [format "offset_1v62_mv = %.4f" [expr {[dict get $figures low_v] * 1e3}]]
puts [format "droop_offset_mv = %.4f" [expr {abs([dict get $figures low_v]) * 1e3}]]
puts [format "trim_code = %d" [expr {round([dict get $figures final_code])}]]
puts [format "trim_half = %d" [expr {round([dict get $figures final_half])}]]
