# Untrimmed and trimmed offset of one mismatch sample, with trim_sar in Icarus through d_cosim

proc fail {message} {
    puts stderr "offset: $message"
    exit 1
}

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        fail "$name is not set"
    }
}
set root [pwd]
set work $::env(SIGNOFF_DIR)

# TRIM LOGIC
set vvp [file join $work trim_sar_cosim.vvp]
if {[catch {exec iverilog -g2012 -o $vvp \
        [file join $root logic trim_sar.sv] [file join $root logic trim_sar_cosim.sv]} message]} {
    fail "iverilog: $message"
}

# DECK
set deck [file join $work offset.sp]
set channel [open $deck w]
puts $channel [string map [list @HEADER@ $::env(SIGNOFF_HEADER) @NETLIST@ $::env(SIGNOFF_NETLIST) \
        @ROOT@ $root @VVP@ $vvp] {offset: power-up trim search with the inputs shorted
.include @HEADER@
.include @NETLIST@
.include @ROOT@/circuits/sample_hold.spice
.include @ROOT@/benches/fixture.inc
.include @ROOT@/benches/clocks.inc

* SHORTED INPUTS THROUGH 500 OHM
Vsig sig 0 {vdd/2}
Rsp sig inp 500
Rsn sig inn 500

* HOST COMPARATOR
* A latch strobed at 989 ns that holds its decision through the next track,
* with a +0.1 mV threshold: it reports 1 when outp - outn is above +0.1 mV.
Vstrobe strobe 0 pulse(0 1 989n 10p 10p 5n 1u)
Athreshold [%vd(outp outn)] [above] comparator_input
.model comparator_input adc_bridge in_low=0.1m in_high=0.1m rise_delay=1p fall_delay=1p
Astrobe [strobe] [strobe_d] strobe_input
.model strobe_input adc_bridge in_low=0.5 in_high=0.5 rise_delay=1p fall_delay=1p
Alatch above strobe_d null null cmp null comparator_latch
.model comparator_latch d_dff clk_delay=1p set_delay=1p reset_delay=1p ic=0 rise_delay=1p fall_delay=1p

* TRIM SEARCH
Vreset reset 0 pwl(0 0 200n 0 201n {vdd})
Alogic_in [trk reset] [trk_d reset_d] logic_input
.model logic_input adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
Asearch [cmp reset_d trk_d] [done busy half_d t4 t3 t2 t1 t0] trim_search
.model trim_search d_cosim simulation="ivlng" sim_args=["@VVP@"]
Alogic_out [t4 t3 t2 t1 t0 half_d] [sar4 sar3 sar2 sar1 sar0 sarhalf] logic_output
.model logic_output dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n

* CODE OVERRIDE FOR THE SIGN CHECK
* Code 0 from 23 us, code 31 from 25 us, half off for both.
Voverride override 0 pwl(0 0 23.002u 0 23.003u 1)
Vfixed fixed 0 pwl(0 0 25.002u 0 25.003u {vdd})
Bcode4 code4 0 V = v(override) > 0.5 ? v(fixed) : v(sar4)
Bcode3 code3 0 V = v(override) > 0.5 ? v(fixed) : v(sar3)
Bcode2 code2 0 V = v(override) > 0.5 ? v(fixed) : v(sar2)
Bcode1 code1 0 V = v(override) > 0.5 ? v(fixed) : v(sar1)
Bcode0 code0 0 V = v(override) > 0.5 ? v(fixed) : v(sar0)
Bcodeh codeh 0 V = v(override) > 0.5 ? 0 : v(sarhalf)
Rtrim4 code4 trim4 50
Rtrim3 code3 trim3 50
Rtrim2 code2 trim2 50
Rtrim1 code1 trim1 50
Rtrim0 code0 trim0 50
Rhalf codeh half 50

.options reltol=1e-5
.control
set num_threads=1
save v(vdd) v(outp) v(outn) v(sar4) v(sar3) v(sar2) v(sar1) v(sar0) v(sarhalf) v(done)
tran 5n 27u
let held = v(outp) - v(outn)
let code = (16 * v(sar4) + 8 * v(sar3) + 4 * v(sar2) + 2 * v(sar1) + v(sar0)) / v(vdd)
meas tran raw find held at=15.989u
meas tran trimmed find held at=22.989u
meas tran final_code find code at=22.5u
meas tran final_half find v(sarhalf) at=22.5u
meas tran at_code0 find held at=24.989u
meas tran at_code31 find held at=26.989u
echo "figure raw_v = $&raw"
echo "figure trimmed_v = $&trimmed"
echo "figure final_code = $&final_code"
echo "figure final_half_v = $&final_half"
echo "figure code0_v = $&at_code0"
echo "figure code31_v = $&at_code31"
.endc
.end
}]
close $channel

# SIMULATION
set log [file join $work offset.log]
if {[catch {exec ngspice -b $deck > $log 2>@1} message]} {
    fail "ngspice failed, see $log: $message"
}
set channel [open $log r]
set text [read $channel]
close $channel
foreach pattern {{failed!} {[Ee]rror}} {
    if {[regexp -line "^.*$pattern.*\$" $text line]} {
        fail "ngspice reported: $line"
    }
}

set figures [dict create]
foreach {match name value} [regexp -all -inline -line {^figure (\w+) = (\S+)\s*$} $text] {
    if {![string is double -strict $value]} {
        fail "figure $name is not numeric: $value"
    }
    dict set figures $name $value
}
foreach name {raw_v trimmed_v final_code final_half_v code0_v code31_v} {
    if {![dict exists $figures $name]} {
        fail "no figure $name in $log"
    }
}

# CHECKS
# A rising code must raise outp - outn, else the search runs the wrong way.
set span [expr {[dict get $figures code31_v] - [dict get $figures code0_v]}]
if {$span <= 0} {
    fail [format "code 31 does not raise outp - outn above code 0 (%.3f mV)" [expr {$span * 1e3}]]
}
if {[dict get $figures final_half_v] < 0.5 * $::env(SIGNOFF_VDD)} {
    fail "the search did not end with half on"
}

puts [format "offset_raw_mv = %.4f" [expr {abs([dict get $figures raw_v]) * 1e3}]]
puts [format "offset_trim_mv = %.4f" [expr {abs([dict get $figures trimmed_v]) * 1e3}]]
puts [format "trim_code = %d" [expr {round([dict get $figures final_code])}]]
puts [format "offset_raw_signed_mv = %.4f" [expr {[dict get $figures raw_v] * 1e3}]]
puts [format "trim_span_mv = %.4f" [expr {$span * 1e3}]]
