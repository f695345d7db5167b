set bench trim_logic
set root [pwd]

proc fail {message} {
    puts stderr "$::bench: $message"
    exit 1
}

if {![info exists ::env(SIGNOFF_DIR)] || $::env(SIGNOFF_DIR) eq ""} {
    fail "SIGNOFF_DIR is not set"
}
set work $::env(SIGNOFF_DIR)
file mkdir $work

# MODEL FIGURES
# Each line of the case file is "RUN NAME VALUE...", with # comments.
proc read_cases {path} {
    if {[catch {open $path r} channel]} {
        fail "cannot read $path"
    }
    set cases [dict create]
    foreach line [split [read $channel] \n] {
        set line [string trim [regsub {#.*$} $line ""]]
        if {$line eq ""} {
            continue
        }
        if {[llength $line] < 3} {
            fail "short line in $path: $line"
        }
        dict set cases [lindex $line 0] [lindex $line 1] [lrange $line 2 end]
    }
    close $channel
    return $cases
}

proc case_value {run name} {
    if {![dict exists $::cases $run $name]} {
        fail "no $run $name in $::case_file"
    }
    return [dict get $::cases $run $name]
}

set case_file [file join $root tests cases trim_logic_model.txt]
set cases [read_cases $case_file]
set model_names {cs_f r0_ohm r2_ohm_per_v2 h0_v h1 h2_per_v h3_per_v2
    t_hold_s tau_hold_s lsb_v unit_sigma noise_v mismatch_seed noise_seed}

# Plusargs of the typical corner with some figures replaced
proc plusargs {changes} {
    set arguments {}
    foreach name $::model_names {
        set value [case_value tt $name]
        if {[dict exists $changes $name]} {
            set value [dict get $changes $name]
        }
        if {![string is double -strict $value]} {
            fail "tt $name is not a number: $value"
        }
        lappend arguments +$name=$value
    }
    return $arguments
}

# BUILD
# The one-vote search only serves the vote figure.
set sources [list [file join $root benches trim_logic_tb.sv] [file join $root logic trim_sar.sv] \
    [file join $root logic channel_sequencer.sv] [file join $root logic pilot_logic.sv] \
    [file join $root model sample_hold.sv]]
foreach {votes image} {15 trim_logic_tb.vvp 1 trim_logic_tb_1vote.vvp} {
    if {[catch {exec iverilog -g2012 -Wall -Ptrim_logic_tb.VOTES=$votes \
            -o [file join $work $image] {*}$sources 2>@1} message]} {
        fail "iverilog: $message"
    }
}

# Runs one vvp and returns its "name = number" lines as a dict. Every name in
# names must be there and numeric.
proc run_bench {image label arguments names} {
    set log [file join $::work $label.log]
    if {[catch {exec vvp -n [file join $::work $image] {*}$arguments > $log 2>@1} message]} {
        fail "vvp $label failed, see $log: $message"
    }
    set channel [open $log r]
    set text [read $channel]
    close $channel
    if {[regexp -line {^(FATAL|ERROR|.*[Ss]egmentation).*$} $text line]} {
        fail "vvp $label reported: $line"
    }
    set figures [dict create]
    foreach {match name value} [regexp -all -inline -line {^(\w+) = (\S+)$} $text] {
        if {![string is double -strict $value]} {
            fail "$label: figure $name is not a number: $value"
        }
        dict set figures $name $value
    }
    foreach name $names {
        if {![dict exists $figures $name]} {
            fail "$label: no figure $name in $log"
        }
    }
    dict set figures log $log
    dict set figures misses [regexp -all -inline -line {^(?:FAIL|UNKNOWN) .*$} $text]
    return $figures
}

set counted {failures unknown_outputs powerups}
set failures 0
set unknown_outputs 0
set misses {}

proc tally {figures} {
    incr ::failures [dict get $figures failures]
    incr ::unknown_outputs [dict get $figures unknown_outputs]
    if {[dict get $figures powerups] <= 0} {
        incr ::failures
        lappend ::misses "FAIL [dict get $figures log]: no power-up ran"
    }
    lappend ::misses {*}[dict get $figures misses]
}

# DIRECTED CASES, NOISE OFF
set figures [run_bench trim_logic_tb.vvp directed \
    [list {*}[plusargs {noise_v 0}] +cases=directed] $counted]
tally $figures

# CHANNEL SEQUENCER, NOISE OFF
set figures [run_bench trim_logic_tb.vvp sequencer \
    [list {*}[plusargs {noise_v 0}] +cases=sequencer] $counted]
tally $figures

# DAC UNIT MISMATCH, NOISE OFF
set delta_max 0.0
set residual_max 0.0
foreach seed [case_value mismatch seeds] {
    set changes [dict create noise_v 0 unit_sigma [case_value mismatch unit_sigma] mismatch_seed $seed]
    set figures [run_bench trim_logic_tb.vvp mismatch_$seed \
        [list {*}[plusargs $changes] +cases=mismatch] [list {*}$counted delta_lsb residual_max_mv]]
    tally $figures
    set delta_max [expr {max($delta_max, [dict get $figures delta_lsb])}]
    set residual_max [expr {max($residual_max, [dict get $figures residual_max_mv])}]
}

# VOTE UNDER NOISE
set powerups [case_value vote powerups]
set shares [dict create]
foreach corner {ff_hot ss_cold} {
    set changes [dict create lsb_v [case_value $corner lsb_v] noise_v [case_value $corner noise_v] \
        noise_seed [case_value vote noise_seed] unit_sigma 0]
    foreach {votes image} {15 trim_logic_tb.vvp 1 trim_logic_tb_1vote.vvp} {
        set figures [run_bench $image vote_${corner}_$votes \
            [list {*}[plusargs $changes] +cases=vote +powerups=$powerups] \
            [list {*}$counted share_pct wrong_code_pct]]
        tally $figures
        dict set shares $corner $votes share [dict get $figures share_pct]
        dict set shares $corner $votes wrong [dict get $figures wrong_code_pct]
    }
}

# FIGURES
set shown 40
foreach line [lrange $misses 0 [expr {$shown - 1}]] {
    puts $line
}
if {[llength $misses] > $shown} {
    puts "[expr {[llength $misses] - $shown}] more failure lines are in the logs under $work"
}
puts "failures = $failures"
puts "unknown_outputs = $unknown_outputs"
puts [format "mismatch_delta_max_lsb = %.4f" $delta_max]
puts [format "mismatch_residual_max_mv = %.4f" $residual_max]
foreach votes {15 1} {
    set worst 0.0
    foreach corner {ff_hot ss_cold} {
        set share [dict get $shares $corner $votes share]
        set worst [expr {max($worst, $share)}]
        puts [format "vote_share_%d_%s_pct = %.2f" $votes $corner $share]
    }
    puts [format "vote_share_%d_pct = %.2f" $votes $worst]
}
foreach votes {15 1} {
    set worst 0.0
    foreach corner {ff_hot ss_cold} {
        set worst [expr {max($worst, [dict get $shares $corner $votes wrong])}]
    }
    puts [format "vote_wrong_code_%d_pct = %.2f" $votes $worst]
}
puts "vote_powerups = $powerups"
