source [file join [file dirname [info script]] deck_run.tcl]

# Compiles trim_sar with its d_cosim wrapper into the run folder
proc build_search {root work} {
    set vvp [file join $work trim_sar_cosim.vvp]
    if {[catch {exec iverilog -g2012 -o $vvp \
            [file join $root logic trim_sar.sv] [file join $root logic trim_sar_cosim.sv]} message]} {
        fail "iverilog: $message"
    }
    return $vvp
}

# Host comparator and the search, clocked by trk through a threshold of
# clock_threshold volts. The search outputs sar4 to sardone swing from 0 to 1 V,
# so a bench scales them by its own rail.
proc search_netlist {vvp clock_threshold} {
    return [string map [list @VVP@ $vvp @THRESHOLD@ $clock_threshold] {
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
Vreset reset 0 pwl(0 0 200n 0 201n 1)
Areset [reset] [reset_d] reset_input
.model reset_input adc_bridge in_low=0.5 in_high=0.5 rise_delay=1p fall_delay=1p
Aclock [trk] [trk_d] clock_input
.model clock_input adc_bridge in_low=@THRESHOLD@ in_high=@THRESHOLD@ rise_delay=1p fall_delay=1p
Asearch [cmp reset_d trk_d] [done busy quarter_d half_d t4 t3 t2 t1 t0] trim_search
.model trim_search d_cosim simulation="ivlng" sim_args=["@VVP@"]
Alogic_out [t4 t3 t2 t1 t0 half_d quarter_d done] [sar4 sar3 sar2 sar1 sar0 sarhalf sarquarter sardone] logic_output
.model logic_output dac_bridge out_low=0 out_high=1 t_rise=1n t_fall=1n

* TRIM LINES FROM THE CODE DRIVERS (code4 to codeq) THROUGH 50 OHM
Rtrim4 code4 trim4 50
Rtrim3 code3 trim3 50
Rtrim2 code2 trim2 50
Rtrim1 code1 trim1 50
Rtrim0 code0 trim0 50
Rhalf codeh half 50
Rquarter codeq quarter 50
}]
}
