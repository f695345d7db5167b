# Untrimmed and trimmed offset of one mismatch sample, with trim_sar in Icarus through d_cosim

set bench offset
set root [pwd]
source [file join $root benches trim_common.tcl]
require_environment
set work $::env(SIGNOFF_DIR)
set vvp [build_search $root $work]

# DECK
set deck [file join $work offset.sp]
write_text $deck [string map [list @HEADER@ $::env(SIGNOFF_HEADER) @NETLIST@ $::env(SIGNOFF_NETLIST) \
        @ROOT@ $root @SEARCH@ [search_netlist $vvp {{vdd/2}}]] {offset: power-up trim search with the inputs shorted
.include @HEADER@
.include @NETLIST@
.include @ROOT@/circuits/sample_hold.spice
.include @ROOT@/benches/fixture.inc
.include @ROOT@/benches/clocks.inc

* SHORTED INPUTS THROUGH 500 OHM
Vsig sig 0 {vdd/2}
Rsp sig inp 500
Rsn sig inn 500
@SEARCH@
* CODE OVERRIDE FOR THE SPAN
* Code 0 from 13 us and code 31 from 14 us, half and quarter off for both, while
* the search still waits. The centre code is back one cycle before the untrimmed
* sample, which settles within that cycle.
Voverride override 0 pwl(0 0 13.002u 0 13.003u 1 15.002u 1 15.003u 0)
Vfixed fixed 0 pwl(0 0 14.002u 0 14.003u 1 15.002u 1 15.003u 0)
Bcode4 code4 0 V = v(vdd) * (v(override) > 0.5 ? v(fixed) : v(sar4))
Bcode3 code3 0 V = v(vdd) * (v(override) > 0.5 ? v(fixed) : v(sar3))
Bcode2 code2 0 V = v(vdd) * (v(override) > 0.5 ? v(fixed) : v(sar2))
Bcode1 code1 0 V = v(vdd) * (v(override) > 0.5 ? v(fixed) : v(sar1))
Bcode0 code0 0 V = v(vdd) * (v(override) > 0.5 ? v(fixed) : v(sar0))
Bcodeh codeh 0 V = v(vdd) * (v(override) > 0.5 ? 0 : v(sarhalf))
Bcodeq codeq 0 V = v(vdd) * (v(override) > 0.5 ? 0 : v(sarquarter))

* KLU solves the same matrix as the default sparse solver in less time. At a reltol
* of 1e-4 one mismatch sample at tt reads its untrimmed and trimmed offsets within
* 0.12 uV of the figures at 1e-5, in 59 s of CPU instead of 137 s (doc/cpu.rst).
.options reltol=1e-4 klu
.control
set num_threads=1
save v(vdd) v(outp) v(outn) v(sar4) v(sar3) v(sar2) v(sar1) v(sar0) v(sarhalf) v(sarquarter) v(sardone)
tran 5n 23u
let held = v(outp) - v(outn)
let code = 16 * v(sar4) + 8 * v(sar3) + 4 * v(sar2) + 2 * v(sar1) + v(sar0)
meas tran raw find held at=15.989u
meas tran trimmed find held at=22.989u
meas tran final_code find code at=22.5u
meas tran final_half find v(sarhalf) at=22.5u
meas tran final_quarter find v(sarquarter) at=22.5u
meas tran final_done find v(sardone) at=22.5u
meas tran at_code0 find held at=13.989u
meas tran at_code31 find held at=14.989u
echo "figure raw_v = $&raw"
echo "figure trimmed_v = $&trimmed"
echo "figure final_code = $&final_code"
echo "figure final_half = $&final_half"
echo "figure final_quarter = $&final_quarter"
echo "figure final_done = $&final_done"
echo "figure code0_v = $&at_code0"
echo "figure code31_v = $&at_code31"
.endc
.end
}]

# SIMULATION
set figures [run_deck $deck [file join $work offset.log] \
    {raw_v trimmed_v final_code final_half final_quarter final_done code0_v code31_v}]

# CHECKS
# A rising code must raise outp - outn, else the search runs the wrong way.
set span [expr {[dict get $figures code31_v] - [dict get $figures code0_v]}]
if {$span <= 0} {
    fail [format "code 31 does not raise outp - outn above code 0 (%.3f mV)" [expr {$span * 1e3}]]
}
if {[dict get $figures final_done] < 0.5} {
    fail "the search had not ended at 22.5 us"
}
if {[dict get $figures final_quarter] < 0.5} {
    fail "the search did not end with quarter on"
}

puts [format "offset_raw_mv = %.4f" [expr {abs([dict get $figures raw_v]) * 1e3}]]
puts [format "offset_trim_mv = %.4f" [expr {abs([dict get $figures trimmed_v]) * 1e3}]]
puts [format "trim_code = %d" [expr {round([dict get $figures final_code])}]]
puts [format "trim_half = %d" [expr {round([dict get $figures final_half])}]]
puts [format "offset_raw_signed_mv = %.4f" [expr {[dict get $figures raw_v] * 1e3}]]
puts [format "trim_span_mv = %.4f" [expr {$span * 1e3}]]
puts [format "trim_lsb_mv = %.4f" [expr {$span * 1e3 / 31}]]
