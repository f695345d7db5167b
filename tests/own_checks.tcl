# Checks of the design that the sign-off rows do not make. A failing check that
# signoff/pending lists under own:NAME is printed as a listed miss. A check that
# could not run always fails.

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source benches/text.tcl

proc listed {name} {
    return [regexp -line "^own:$name\\s+\\S+" [read_text signoff/pending]]
}

set passed 0
set failed 0
set missed 0

proc report {name ok message {ran 1}} {
    global passed failed missed
    if {!$ran} {
        set line "FAIL $name (could not run): $message"
        incr failed
    } elseif {$ok} {
        set line "PASS $name: $message"
        incr passed
    } elseif {[listed $name]} {
        set line "MISS $name (listed in signoff/pending): $message"
        incr missed
    } else {
        set line "FAIL $name: $message"
        incr failed
    }
    puts $line
    if {$::mode eq "--beside"} {
        append_line $::beside_log $line
    }
}

# Last line that a failed command printed. Tcl adds its own closing line, which
# says nothing of the cause.
proc last_line {output} {
    set lines [split [string trimright $output] \n]
    if {[lindex $lines end] eq "child process exited abnormally" && [llength $lines] > 1} {
        set lines [lrange $lines 0 end-1]
    }
    return [lindex $lines end]
}

# Reads "name = number" lines of one bench's post output
proc figures {path} {
    return [name_values [read_text $path]]
}

# SAMPLER STRESS AT FF_HOT
# Every terminal pair of every device of the whole circuit, over the full-scale
# staircase of the function bench with the input common mode 50 mV high. With
# --from DIR the function run of a finished signoff run is read, else the bench is
# run here. The worst pair of each block is printed with it.
proc stress_check {post {name stress_ff_hot}} {
    set values [figures $post]
    if {![dict exists $values stress_v] || ![dict exists $values stress_boosted_v]} {
        report $name 0 "no stress figures in $post" 0
        return
    }
    set worst [dict get $values stress_v]
    set lines [split [read_text $post] \n]
    set blocks [lsearch -all -inline -glob $lines "stress block *"]
    if {[llength $blocks] == 0} {
        report $name 0 "no worst pair of any block in $post" 0
        return
    }
    set detail [join [lmap line $blocks {regsub -all {\s+} [string range $line 13 end] " "}] "; "]
    report $name [expr {$worst <= 1.98}] \
        [format "worst pair %.4f V, boosted path %.4f V, limit 1.98 V, by block: %s" \
            $worst [dict get $values stress_boosted_v] $detail]
}

# The checks that read nothing of a signoff run can run beside it (--beside), and
# a later --from run reports their results with its own.
set mode [lindex $argv 0]
set beside_log build/own/beside.log
if {$mode eq "--beside"} {
    file mkdir [file dirname $beside_log]
    file delete $beside_log
}

# The function run of the sample-and-hold and the mux_function run of the whole
# circuit with the multiplexer, which changes channel with an off channel at one end
# of the range and the outputs at the other.
proc stress_from {folder bench name} {
    set post [file join $folder $bench ff_hot post.log]
    if {![file exists $post]} {
        report $name 0 "no $bench run at ff_hot in $folder" 0
    } else {
        stress_check $post $name
    }
}

if {$mode eq "--from"} {
    stress_from [lindex $argv 1] function stress_ff_hot
    stress_from [lindex $argv 2] mux_function stress_mux_ff_hot
} elseif {$mode ne "--beside"} {
    foreach {config bench name} {pilot_track function stress_ff_hot mux_sample_hold mux_function stress_mux_ff_hot} {
        set out build/own/$bench
        if {[catch {exec signoff sim signoff/$config.toml $bench --corner ff_hot --out $out 2>@1} output]} {
            report $name 0 "the $bench bench did not run at ff_hot: [last_line $output]" 0
        } else {
            stress_from [file join $out spec] $bench $name
        }
    }
}

# MODEL AGAINST TRANSISTORS SAMPLE BY SAMPLE
# The 3 dB SFDR agreement of model_agree judges spurs near -106 dBc, about 1 uV of
# harmonic amplitude, and is blind to gain, offset and lag, which fall on the tone
# and DC. Half a 12-bit LSB of the 1.4 Vpp range (171 uV) bounds them, so a code read
# from the model moves by one at most. The clean-clone CI run on f96533a read 63 uV
# at tt, nearly all a gain of (omega tau)^2 between the track RC and the model's
# first-order lag. The bound still catches a further gain error of 150 ppm, an
# offset of 110 uV or a lag of 75 ps.
set sample_bound_uv 171.0

proc model_samples_check {folder} {
    set run [file join $folder model_agree tt]
    foreach file {held.dat model_record.dat command.log} {
        if {![file exists [file join $run $file]]} {
            report model_samples 0 "no $file of a model_agree run at tt in $folder" 0
            return
        }
    }
    source benches/spectrum.tcl
    if {[catch {spectrum::read_record [file join $run held.dat]} transistors] ||
            [catch {spectrum::read_record [file join $run model_record.dat]} model]} {
        report model_samples 0 "unreadable record in $run" 0
        return
    }
    if {[llength $transistors] != 64 || [llength $model] != 64} {
        report model_samples 0 "records of [llength $transistors] and [llength $model] samples in $run, not 64" 0
        return
    }
    set largest 0.0
    foreach value $transistors other $model {
        if {![string is double -strict $value] || ![string is double -strict $other] ||
                [catch {expr {max($largest, abs($value - $other))}} largest]} {
            report model_samples 0 "a sample in $run is no number ($value, $other)" 0
            return
        }
    }
    set largest [expr {$largest * 1e6}]

    # The bench's own figure must agree, or the records are not the ones it judged
    set printed [figures [file join $run command.log]]
    if {![dict exists $printed sample_difference_uv] ||
            ![string is double -strict [dict get $printed sample_difference_uv]]} {
        report model_samples 0 "no sample_difference_uv in $run/command.log" 0
        return
    }
    if {abs([dict get $printed sample_difference_uv] - $largest) > 0.01} {
        report model_samples 0 [format "the records give %.2f uV, the bench printed %s uV" \
            $largest [dict get $printed sample_difference_uv]] 0
        return
    }
    report model_samples [expr {$largest <= $::sample_bound_uv}] \
        [format "largest sample difference %.2f uV at tt (at most %.0f uV)" $largest $::sample_bound_uv]
}

if {$mode eq "--from"} {
    model_samples_check [lindex $argv 1]
} elseif {$mode ne "--beside"} {
    set out build/own/model_agree
    if {[catch {exec signoff sim signoff/pilot_track.toml model_agree --corner tt --out $out 2>@1} output]} {
        report model_samples 0 "the model_agree bench did not run at tt: [last_line $output]" 0
    } else {
        model_samples_check [file join $out spec]
    }
}

# TRIM DAC SPAN ON EVERY CORNER
# A static code each (0, then 31) at the four corners without mismatch. The
# signoff run does not run this deck, so it runs here with or without --from.
proc dac_span_check {} {
    set out build/own/dac_span
    if {[catch {exec signoff sim configs/own_checks.toml dac_span --samples 0 -j 2 --out $out 2>@1} output]} {
        report dac_span 0 "the dac_span deck did not run: [last_line $output]" 0
        return
    }
    set ok 1
    set spans {}
    foreach corner {tt ss_cold ss_hot ff_hot} {
        set log [file join $out spec dac_span $corner run.log]
        if {![file exists $log]} {
            report dac_span 0 "no dac_span run at $corner in $out" 0
            return
        }
        set values [figures $log]
        if {![dict exists $values span_mv] || ![dict exists $values lsb_mv]} {
            report dac_span 0 "no span or LSB in $log" 0
            return
        }
        set span [dict get $values span_mv]
        if {![string is double -strict $span] || $span < 20} {
            set ok 0
        }
        lappend spans [format "%s %.2f mV (LSB %.3f mV)" $corner $span [dict get $values lsb_mv]]
    }
    report dac_span $ok "span from code 0 to code 31 at least 20 mV: [join $spans {, }]"
}
# TRIM AFTER SUPPLY DROOP
# An 8 mV input offset trimmed at 1.98 V, then read with the code kept after the
# rail falls to 1.62 V, at tt. Also run here in both modes.
proc droop_check {} {
    set out build/own/trim_supply_droop
    if {[catch {exec signoff sim configs/own_checks.toml trim_supply_droop --corner tt --samples 0 -j 1 --out $out 2>@1} output]} {
        report trim_supply_droop 0 "the droop bench did not run: [last_line $output]" 0
        return
    }
    set log [file join $out spec trim_supply_droop tt command.log]
    if {![file exists $log]} {
        report trim_supply_droop 0 "no droop run in $out" 0
        return
    }
    set values [figures $log]
    foreach name {droop_offset_mv offset_1v98_mv offset_untrimmed_mv trim_code trim_half} {
        if {![dict exists $values $name]} {
            report trim_supply_droop 0 "no $name in $log" 0
            return
        }
    }
    set offset [dict get $values droop_offset_mv]
    report trim_supply_droop [expr {$offset <= 0.6}] \
        [format "%.4f mV at 1.62 V (at most 0.6), %.4f mV at 1.98 V, %.4f mV untrimmed, code %d half %d" \
            $offset [dict get $values offset_1v98_mv] [dict get $values offset_untrimmed_mv] \
            [dict get $values trim_code] [dict get $values trim_half]]
}
# START-UP WITH A LATE BIAS
# The host's reference current arrives 5 us after the supply. The output common mode
# must be within 20 mV of its reference 10 us after the bias, at ss_cold and ss_hot.
proc late_bias_check {} {
    set out build/own/startup_late_bias
    if {[catch {exec signoff sim configs/own_checks.toml startup_late_bias --corner ss_cold,ss_hot --samples 0 -j 2 --out $out 2>@1} output]} {
        report startup_late_bias 0 "the late-bias bench did not run: [last_line $output]" 0
        return
    }
    set ok 1
    set parts {}
    foreach corner {ss_cold ss_hot} {
        set log [file join $out spec startup_late_bias $corner run.log]
        if {![file exists $log]} {
            report startup_late_bias 0 "no late-bias run at $corner in $out" 0
            return
        }
        if {[catch {numbers_of [name_values [read_text $log]] {cm_bias_mv cm_supply_mv ibias_pin_v} $log} values]} {
            report startup_late_bias 0 $values 0
            return
        }
        set error [dict get $values cm_bias_mv]
        if {$error > 20} {
            set ok 0
        }
        lappend parts [format "%s %.3f mV (%.1f mV 4 us after the bias, pin at %.3f V)" \
            $corner $error [dict get $values cm_supply_mv] [dict get $values ibias_pin_v]]
    }
    report startup_late_bias $ok "common mode 10 us after the bias at most 20 mV: [join $parts {, }]"
}
# SWITCH RESISTANCE AND LADDER TAPS AT SS_COLD
# S2 must stay below the 500 ohm source plus the input switch, S3 under 1 kohm over
# the output range, and S4 short enough to clear the outputs within track. The ladder
# taps must sit at VDD/2 (vcmo) and 0.6 VDD (vcmi).
proc switch_check {log} {
    # A meas line carries its point after the value (s3_ohm = 7.2e+02 at= 8.8e-01)
    set values [dict create]
    foreach {match name value} [regexp -all -inline -line {^(\w+)\s*=\s*(\S+)} [read_text $log]] {
        dict set values $name $value
    }
    foreach name {s2_ohm s3_ohm s4_ohm vcmi_v vcmo_v} {
        if {![dict exists $values $name] || ![string is double -strict [dict get $values $name]]} {
            report switch_ron 0 "no figure $name in $log" 0
            return
        }
    }
    set supply 1.62
    set limits [list \
        s2_ohm [dict get $values s2_ohm] 600 \
        s3_ohm [dict get $values s3_ohm] 1000 \
        s4_ohm [dict get $values s4_ohm] 10000 \
        vcmi_error_mv [expr {abs([dict get $values vcmi_v] - 0.6 * $supply) * 1e3}] 10 \
        vcmo_error_mv [expr {abs([dict get $values vcmo_v] - 0.5 * $supply) * 1e3}] 10]
    set ok 1
    set parts {}
    foreach {name value limit} $limits {
        if {$value > $limit} {
            set ok 0
        }
        lappend parts [format "%s %.4g (at most %g)" $name $value $limit]
    }
    report switch_ron $ok "ss_cold: [join $parts {, }]"
}

proc switch_run {} {
    set out build/own/switch_res
    if {[catch {exec signoff sim signoff/pilot_track.toml switch_res --corner ss_cold --out $out 2>@1} output]} {
        report switch_ron 0 "the switch_res bench did not run at ss_cold: [last_line $output]" 0
    } else {
        switch_check [file join $out spec switch_res ss_cold run.log]
    }
}

# RESULTS OF THE CHECKS BESIDE THE SIGNOFF RUN
# Each line of the log is a report line as printed, the last one the count.
proc beside_results {path} {
    global passed failed missed
    if {![file exists $path]} {
        report beside_checks 0 "no $path: the checks beside the signoff run did not run" 0
        return
    }
    set lines [split [string trim [read_text $path]] \n]
    if {![regexp {^beside: (\d+) passed, (\d+) failed, (\d+) missed$} [lindex $lines end] -> good bad listed]} {
        report beside_checks 0 "$path has no closing count" 0
        return
    }
    foreach line [lrange $lines 0 end-1] {
        puts $line
    }
    incr passed $good
    incr failed $bad
    incr missed $listed
}

if {$mode eq "--from"} {
    beside_results $beside_log
} else {
    set counts [list $passed $failed $missed]
    dac_span_check
    droop_check
    late_bias_check
    switch_run
    if {$mode eq "--beside"} {
        lassign $counts passed_before failed_before missed_before
        append_line $beside_log [format "beside: %d passed, %d failed, %d missed" \
            [expr {$passed - $passed_before}] [expr {$failed - $failed_before}] [expr {$missed - $missed_before}]]
    }
}

puts "listed misses: $missed"
puts "checks: $passed passed, $failed failed"
exit [expr {$failed > 0}]
