# Supply power of the sample-and-hold alone and with the multiplexer scanning a channel a sample

set bench mux_power
set root [pwd]
source [file join $root benches deck_run.tcl]
require_environment
set work $::env(SIGNOFF_DIR)

# SAMPLE-AND-HOLD ALONE
# The power deck as it is, with the kit and the cells ahead of it and its
# includes taken from the project.
set text [read_text [file join $root benches power.sp]]
set title_end [string first \n $text]
set body [string map [list ".include circuits/" ".include $root/circuits/" ".include benches/" ".include $root/benches/"] \
    [string range $text $title_end end]]
set alone [file join $work power_alone.sp]
write_text $alone "[string range $text 0 $title_end].include $::env(SIGNOFF_HEADER)\n.include $::env(SIGNOFF_NETLIST)\n$body"

# WHOLE CIRCUIT, SCANNING
# The same tone, window and tolerances. Every channel takes the tone through its
# own 500 ohm, and the select moves to the next channel on every rising edge of
# hld, as the sequencer moves it.
set scanning [file join $work power_mux.sp]
write_text $scanning [string map [list @HEADER@ $::env(SIGNOFF_HEADER) @NETLIST@ $::env(SIGNOFF_NETLIST) @ROOT@ $root] {mux_power: mean supply power at 1 MS/s with the multiplexer scanning a channel a sample
.include @HEADER@
.include @NETLIST@
.include @ROOT@/circuits/mux_sample_hold.spice
.include @ROOT@/circuits/sample_hold.spice
.include @ROOT@/benches/mux_fixture.sp
.include @ROOT@/benches/clocks.inc

* INPUTS THROUGH 500 OHM
Vsigp sigp 0 sin({vdd/2} 0.35 484.375k 0 0 0)
Vsign sign 0 sin({vdd/2} -0.35 484.375k 0 0 0)
R0p sigp in0p 500
R0n sign in0n 500
R1p sigp in1p 500
R1n sign in1n 500
R2p sigp in2p 500
R2n sign in2n 500
R3p sigp in3p 500
R3n sign in3n 500
R4p sigp in4p 500
R4n sign in4n 500
R5p sigp in5p 500
R5n sign in5n 500
R6p sigp in6p 500
R6n sign in6n 500
R7p sigp in7p 500
R7n sign in7n 500

* SELECTION THROUGH 50 OHM, 1 NS EDGES
Vsel0 sel0_drive 0 pulse(0 {vdd} 540n 1n 1n 999n 8u)
Vsel1 sel1_drive 0 pulse(0 {vdd} 1540n 1n 1n 999n 8u)
Vsel2 sel2_drive 0 pulse(0 {vdd} 2540n 1n 1n 999n 8u)
Vsel3 sel3_drive 0 pulse(0 {vdd} 3540n 1n 1n 999n 8u)
Vsel4 sel4_drive 0 pulse(0 {vdd} 4540n 1n 1n 999n 8u)
Vsel5 sel5_drive 0 pulse(0 {vdd} 5540n 1n 1n 999n 8u)
Vsel6 sel6_drive 0 pulse(0 {vdd} 6540n 1n 1n 999n 8u)
Vsel7 sel7_drive 0 pulse(0 {vdd} 7540n 1n 1n 999n 8u)
Rsel0 sel0_drive sel0 50
Rsel1 sel1_drive sel1 50
Rsel2 sel2_drive sel2 50
Rsel3 sel3_drive sel3 50
Rsel4 sel4_drive sel4 50
Rsel5 sel5_drive sel5 50
Rsel6 sel6_drive sel6 50
Rsel7 sel7_drive sel7 50
Vshort short_drive 0 0
Rshort short_drive short 50

.include @ROOT@/benches/trim_centre.inc

* KLU, as in the power deck
.options klu
.control
set num_threads=1
save i(vsupply) v(vdd)
tran 5n 26u 15u
let supply_power = -i(vsupply) * v(vdd)
meas tran mean_power avg supply_power from=16u to=26u
let power_mw = mean_power * 1000
print power_mw
.endc
.end
}]

# SIMULATION
set alone_mw [dict get [run_deck $alone [file join $work power_alone.log] {power_mw} ""] power_mw]
set power_mw [dict get [run_deck $scanning [file join $work power_mux.log] {power_mw} ""] power_mw]
if {$alone_mw <= 0 || $power_mw <= 0} {
    fail "a supply power is not positive: alone $alone_mw mW, with the multiplexer $power_mw mW"
}

puts [format "power_mw = %.4f" $power_mw]
puts [format "alone_mw = %.4f" $alone_mw]
puts [format "added_mw = %.4f" [expr {$power_mw - $alone_mw}]]
