# Block runs that give the model its parameters, and records of the model in Icarus

source [file join [file dirname [info script]] deck_run.tcl]
source [file join [file dirname [info script]] text.tcl]
source [file join [file dirname [info script]] noise_budget.tcl]
source [file join [file dirname [info script]] spectrum.tcl]
package require math::linearalgebra

namespace eval ::model {
    variable staircase_levels 33
    variable ramp_levels 9
    variable ramp_slope 2.2e6         ;# V/s differential, the peak slope of a full-scale tone near fs/2
    variable ramp_lead 40e-9          ;# ramp before the sampling instant, over 20 track time constants
    variable sample_instant 526e-9    ;# trke falls from 525 to 526 ns
    variable hold_time 450e-9
    variable settle_hold 5e-6
}

# STIMULUS
# One entry a cycle from cycle 16 on: {kind level slope}. Cycles 0 to 15 settle the
# references at zero input and the centre code.
proc ::model::schedule {} {
    variable staircase_levels
    variable ramp_levels
    variable ramp_slope
    set cycles [list {code0 0 0} {code31 0 0} {half_off 0 0} {quarter_off 0 0} {centre 0 0}]
    for {set i 0} {$i < $staircase_levels} {incr i} {
        lappend cycles [list static [expr {-0.7 + 1.4 * $i / ($staircase_levels - 1)}] 0]
    }
    for {set i 0} {$i < $ramp_levels} {incr i} {
        set level [expr {-0.7 + 1.4 * $i / ($ramp_levels - 1)}]
        lappend cycles [list ramp $level $ramp_slope] [list ramp $level [expr {-$ramp_slope}]]
    }
    lappend cycles {static -0.7 0} {settle 0.7 0}
    return $cycles
}

# Differential input as PWL points {time volts}. A level is set at 700 ns of the
# cycle before, while the input switches are open.
proc ::model::input_points {cycles} {
    variable ramp_lead
    variable sample_instant
    set points [list {0 0}]
    set value 0.0
    set cycle 15
    foreach entry $cycles {
        incr cycle
        lassign $entry kind level slope
        if {$kind ni {static ramp settle}} {
            continue
        }
        set start [expr {$level - $slope * $ramp_lead}]
        set change [expr {($cycle - 1) * 1e-6 + 700e-9}]
        lappend points [list $change $value] [list [expr {$change + 1e-9}] $start]
        set value $start
        if {$kind eq "ramp"} {
            set ramp_start [expr {$cycle * 1e-6 + $sample_instant - $ramp_lead}]
            set ramp_end [expr {$cycle * 1e-6 + $sample_instant + 10e-9}]
            set value [expr {$level + $slope * 10e-9}]
            lappend points [list $ramp_start $start] [list $ramp_end $value]
        }
    }
    return $points
}

proc ::model::pwl {points sign} {
    set text ""
    foreach point $points {
        lassign $point time value
        append text [format "\n+ %.12g {vdd/2+(%.12g)}" $time [expr {$sign * $value / 2.0}]]
    }
    return "pwl($text)"
}

# Trim pins of each kind of cycle: {trim4 trim3 trim2 trim1 trim0 half quarter}
proc ::model::trim_bits {kind} {
    switch -- $kind {
        code0       {return {0 0 0 0 0 0 0}}
        code31      {return {1 1 1 1 1 0 0}}
        half_off    {return {0 1 1 1 1 0 1}}
        quarter_off {return {0 1 1 1 1 1 0}}
        default     {return {0 1 1 1 1 1 1}}
    }
}

# One PWL source a trim pin. A pin changes 2 ns into a cycle, while the input
# switches are closed and the output is shorted.
proc ::model::trim_sources {cycles} {
    set pins {trim4 trim3 trim2 trim1 trim0 half quarter}
    set state [trim_bits centre]
    set points [lmap bit $state {expr {$bit ? "0 {vdd}" : "0 0"}}]
    set cycle 15
    foreach entry $cycles {
        incr cycle
        set next [trim_bits [lindex $entry 0]]
        for {set pin 0} {$pin < [llength $pins]} {incr pin} {
            set old [expr {[lindex $state $pin] ? "{vdd}" : 0}]
            set new [expr {[lindex $next $pin] ? "{vdd}" : 0}]
            if {$old ne $new} {
                lset points $pin [format "%s %.12g %s %.12g %s" [lindex $points $pin] \
                    [expr {$cycle * 1e-6 + 2e-9}] $old [expr {$cycle * 1e-6 + 3e-9}] $new]
            }
        }
        set state $next
    }
    set text ""
    foreach pin $pins pwl $points {
        append text "V$pin $pin 0 pwl($pwl)\n"
    }
    return $text
}

proc ::model::block_deck {header netlist root reltol} {
    variable hold_time
    variable settle_hold
    set cycles [schedule]
    set last [expr {16 + [llength $cycles] - 1}]
    set points [input_points $cycles]
    set hold_end [expr {($last + 0.540) * 1e-6 + $settle_hold}]

    set measures ""
    for {set cycle 16} {$cycle <= $last} {incr cycle} {
        append measures [format "meas tran held_%d find held at=%.12g\nprint held_%d\n" \
            $cycle [expr {$cycle * 1e-6 + 989e-9}] $cycle]
    }
    append measures [format "meas tran held_long find held at=%.12g\nprint held_long\n" \
        [expr {$hold_end - 1e-9}]]

    return [string map [list @HEADER@ $header @NETLIST@ $netlist @ROOT@ $root \
        @INP@ [pwl $points 1] @INN@ [pwl $points -1] @PULSES@ [expr {$last + 1}] @HOLDS@ $last \
        @HOLD_START@ [format %.12g [expr {($last + 0.540) * 1e-6}]] \
        @HOLD_EDGE@ [format %.12g [expr {($last + 0.541) * 1e-6}]] \
        @HOLD_END@ [format %.12g $hold_end] @HOLD_FALL@ [format %.12g [expr {$hold_end + 1e-9}]] \
        @STOP@ [format %.12g [expr {$hold_end + 50e-9}]] @MEASURES@ $measures @RELTOL@ $reltol \
        @TRIM@ [trim_sources $cycles]] {model blocks: DAC end codes, hold-loop staircase, track-path ramps, long hold
.include @HEADER@
.include @NETLIST@
.include @ROOT@/circuits/sample_hold.spice
.include @ROOT@/benches/fixture.inc

* CLOCKS
* The last cycle's hold runs on for the settling residue.
Vtrk trk_drive 0 pulse(0 {vdd} 0 1n 1n 529n 1u @PULSES@)
Rtrk trk_drive trk 50
Vtrke trke_drive 0 pulse(0 {vdd} 0 1n 1n 524n 1u @PULSES@)
Rtrke trke_drive trke 50
Vhld hld_train 0 pulse(0 {vdd} 540n 1n 1n 449n 1u @HOLDS@)
Vhldlong hld_drive hld_train pwl(0 0 @HOLD_START@ 0 @HOLD_EDGE@ {vdd} @HOLD_END@ {vdd} @HOLD_FALL@ 0)
Rhld hld_drive hld 50

* INPUTS THROUGH 500 OHM
Vsigp sigp 0 @INP@
Vsign sign 0 @INN@
Rsp sigp inp 500
Rsn sign inn 500

* TRIM
* Code 0 and code 31 with half and quarter off, the centre code with the half cell
* off and then the quarter cell off, and the centre code one cycle before the first
* level
@TRIM@
* KLU solves the same matrix as the default sparse solver in less time.
.options reltol=@RELTOL@ klu
.control
set num_threads=1
set numdgt=12
save v(outp) v(outn)
tran 5n @STOP@ 15u
let held = v(outp) - v(outn)
@MEASURES@rusage cputime
.endc
.end
}]
}

# FITS
# Least-squares polynomial of the given powers of x
proc ::model::fit {xs ys powers} {
    set matrix {}
    foreach x $xs {
        set row {}
        foreach power $powers {
            lappend row [expr {double($x) ** $power}]
        }
        lappend matrix $row
    }
    return [math::linearalgebra::leastSquaresSVD $matrix $ys]
}

proc ::model::residual {xs ys powers coefficients} {
    set worst 0.0
    foreach x $xs y $ys {
        set value 0.0
        foreach power $powers coefficient $coefficients {
            set value [expr {$value + $coefficient * double($x) ** $power}]
        }
        set worst [expr {max($worst, abs($y - $value))}]
    }
    return $worst
}

# NOISE AT 85 C
# The noise deck as the noise row runs it, at this corner's process and supply but 85 C
proc ::model::noise_85 {root work} {
    set folder [file join $work noise85]
    file mkdir $folder
    set header [read_text $::env(SIGNOFF_HEADER)]
    if {![regsub -line {^\.temp\s+\S+$} $header {.temp 85} header]} {
        fail "the corner header has no .temp line"
    }
    set header_85 [file join $folder header.spice]
    write_text $header_85 $header

    # The includes are written out, since the deck runs here and its net names are mapped
    set body [expand_includes [read_text [file join $root benches noise.sp]] $root]
    set body [join [lrange [split $body \n] 1 end] \n]

    # A drawn core is flat, so its bootstrap nets are named as signoff maps them for a deck
    set netlist [read_text $::env(SIGNOFF_NETLIST)]
    if {![regexp -line -nocase {^\.subckt\s+bootstrap_gate\s} $netlist]} {
        set body [string map {xcore.xswp. xcore.xswp_ xcore.xswn. xcore.xswn_} $body]
    }
    set deck [file join $folder noise.sp]
    write_text $deck "model noise: the noise deck at 85 C\n.include $header_85\n.include $::env(SIGNOFF_NETLIST)\n$body\n"

    run_deck_in $folder $deck [file join $folder noise.log] "noise run"
    if {[catch {noise_budget::from_run $folder 85} budget]} {
        fail "noise run: $budget, in $folder"
    }
    return [dict create noise_uv [dict get $budget noise_uv] cs [dict get $budget cs]]
}

# PARAMETERS
# Returns {name {value unit description}} for every plusarg of the model. At a
# reltol of 1e-4 the third-order term reads about 5% below its figure at 1e-5,
# which moves HD3 by half a dB.
proc ::model::block_parameters {root work reltol} {
    variable hold_time
    variable ramp_slope

    set deck [file join $work model_blocks.sp]
    write_text $deck [block_deck $::env(SIGNOFF_HEADER) $::env(SIGNOFF_NETLIST) $root $reltol]
    set cycles [schedule]
    set names {held_long}
    for {set cycle 16} {$cycle < 16 + [llength $cycles]} {incr cycle} {
        lappend names held_$cycle
    }
    set held [run_deck $deck [file join $work model_blocks.log] $names {}]

    # Hold-loop staircase
    set levels {}
    set outputs {}
    set ramps [dict create]
    set cycle 16
    foreach entry $cycles {
        lassign $entry kind level slope
        set value [dict get $held held_$cycle]
        switch -- $kind {
            code0 - code31 - half_off - quarter_off - centre {
                set dac($kind) $value
            }
            static {
                if {$cycle < 16 + [llength $cycles] - 2} {
                    lappend levels $level
                    lappend outputs $value
                }
            }
            ramp {
                dict lappend ramps $level [list $slope $value]
            }
            settle {
                set settle_level $level
                set settle_value $value
            }
        }
        incr cycle
    }
    set hold [fit $levels $outputs {0 1 2 3}]
    lassign $hold h0 h1 h2 h3
    set hold_residual [residual $levels $outputs {0 1 2 3} $hold]

    # DAC end codes, 62 units apart with half and quarter off, then each series cell
    # against the centre code in its own cycle. The cubic's h0 is no reference for
    # this, since a staircase far from a cubic moves it by more than a quarter cell.
    set lsb [expr {($dac(code31) - $dac(code0)) / 31.0}]
    if {$lsb <= 0} {
        fail [format "code 31 does not raise the output above code 0 (LSB %.4g mV)" [expr {$lsb * 1e3}]]
    }
    set half_lsb [expr {($dac(centre) - $dac(half_off)) / $lsb}]
    set quarter_lsb [expr {($dac(centre) - $dac(quarter_off)) / $lsb}]
    foreach {name value} [list half $half_lsb quarter $quarter_lsb] {
        if {$value <= 0 || $value >= 1} {
            fail [format "the %s cell steps the output by %.4g LSB" $name $value]
        }
    }

    # Track path: a rising and a falling ramp through the same level differ by twice
    # the lag, h1 S tau.
    set ramp_levels {}
    set taus {}
    dict for {level pair} $ramps {
        lassign [lsort -real -index 0 $pair] falling rising
        set tau [expr {([lindex $falling 1] - [lindex $rising 1]) / (2.0 * $h1 * $ramp_slope)}]
        lappend ramp_levels $level
        lappend taus $tau
    }
    # A plain switch near its threshold makes the lag rise steeply towards the ends of
    # the range, which a square term alone overstates in mid-range.
    lassign [fit $ramp_levels $taus {0 2 4}] tau0 tau2 tau4
    set tau_residual [residual $ramp_levels $taus {0 2 4} [list $tau0 $tau2 $tau4]]

    # Settling residue after a full-scale step
    set final [dict get $held held_long]
    set error [expr {abs($settle_value - $final)}]
    set tau_hold [expr {$hold_time / log(abs($final) / max($error, 1e-12))}]

    set noise [noise_85 $root $work]
    set cs [dict get $noise cs]

    # The mean lag of the two sides is Cs (r0 + r2 (v/2)^2 + r4 (v/2)^4)
    return [dict create \
        cs_f          [list $cs F "sampling capacitor of one side, read from the probe core of the noise run"] \
        r0_ohm        [list [expr {$tau0 / $cs}] ohm "track resistance at mid-scale, ramp lag over Cs (source, switch, S2 and the S2 turn-off after 526 ns)"] \
        r2_ohm_per_v2 [list [expr {4.0 * $tau2 / $cs}] ohm/V^2 "its curvature over one side's swing"] \
        r4_ohm_per_v4 [list [expr {16.0 * $tau4 / $cs}] ohm/V^4 "its fourth-order term over one side's swing"] \
        h0_v          [list $h0 V "held output at zero input, centre code"] \
        h1            [list $h1 V/V "hold-loop gain"] \
        h2_per_v      [list $h2 1/V "second-order term"] \
        h3_per_v2     [list $h3 1/V^2 "third-order term"] \
        lsb_v         [list $lsb V "output step of one code, span from code 0 to code 31 over 31"] \
        half_lsb      [list $half_lsb LSB "output step of the half cell at the centre code"] \
        quarter_lsb   [list $quarter_lsb LSB "output step of the quarter cell at the centre code"] \
        unit_sigma    [list 0 "" "no mismatch, this corner's own DAC"] \
        noise_v       [list [expr {[dict get $noise noise_uv] * 1e-6}] V "input-referred noise at 85 C from .noise, differential rms"] \
        mismatch_seed [list 1 "" "unused without mismatch"] \
        noise_seed    [list 1 "" "fixed"] \
        tau_hold_s    [list $tau_hold s [format "from %.4g uV left 450 ns after a %.2f V step, already in h0 to h3" [expr {$error * 1e6}] [expr {2 * $settle_level}]]] \
        staircase_fit_uv [list [expr {$hold_residual * 1e6}] uV "largest staircase level off the cubic"] \
        ramp_fit_ps   [list [expr {$tau_residual * 1e12}] ps "largest ramp lag off the fit"]]
}

proc ::model::print_parameters {parameters} {
    dict for {name entry} $parameters {
        lassign $entry value unit description
        puts [format "parameter %s: %.6g %s, %s" $name $value $unit $description]
    }
}

# MODEL RECORD
# Runs the model on a coherent tone; returns the held samples.
proc ::model::record {root work parameters length tone_bin first_sample_s name} {
    set vvp [file join $work model_record.vvp]
    if {![file exists $vvp] && [catch {exec iverilog -g2012 -o $vvp \
            [file join $root model sample_hold.sv] [file join $root benches model_record.sv]} message]} {
        fail "iverilog: $message"
    }
    set arguments {}
    foreach parameter {cs_f r0_ohm r2_ohm_per_v2 r4_ohm_per_v4 h0_v h1 h2_per_v h3_per_v2 lsb_v half_lsb quarter_lsb unit_sigma noise_v mismatch_seed noise_seed} {
        if {![dict exists $parameters $parameter]} {
            fail "model parameter $parameter is missing"
        }
        lappend arguments +$parameter=[lindex [dict get $parameters $parameter] 0]
    }
    set path [file join $work $name.dat]
    lappend arguments +record_length=$length +tone_bin=$tone_bin +amplitude_v=0.7 \
        +sample_period_s=1e-6 +first_sample_s=$first_sample_s +record_file=$path
    if {[catch {exec vvp -n $vvp {*}$arguments 2>@1} output] || [string match *FATAL* $output]} {
        fail "model run failed: $output"
    }
    if {[catch {spectrum::read_record $path} record]} {
        fail "model record $path: $record"
    }
    return $record
}
