set bench trim_logic
set root [pwd]
source [file join $root benches text.tcl]

proc fail {message} {
    puts stderr "$::bench: $message"
    exit 1
}

if {![info exists ::env(SIGNOFF_DIR)] || $::env(SIGNOFF_DIR) eq ""} {
    fail "SIGNOFF_DIR is not set"
}
set work $::env(SIGNOFF_DIR)
file mkdir $work

# With --netlist the flow's final netlist of pilot_logic stands in for its RTL.
set netlist ""
if {[llength $argv] == 2 && [lindex $argv 0] eq "--netlist"} {
    set netlist [file normalize [lindex $argv 1]]
} elseif {[llength $argv] != 0} {
    fail "usage: tclsh benches/trim_logic.tcl ?--netlist FINAL_NETLIST?"
}

# MODEL FIGURES
# Each line of the case file is "RUN NAME VALUE...", with # comments.
proc read_cases {path} {
    if {[catch {read_text $path} text]} {
        fail "cannot read $path"
    }
    set cases [dict create]
    foreach line [split $text \n] {
        set line [string trim [regsub {#.*$} $line ""]]
        if {$line eq ""} {
            continue
        }
        if {[llength $line] < 3} {
            fail "short line in $path: $line"
        }
        dict set cases [lindex $line 0] [lindex $line 1] [lrange $line 2 end]
    }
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
set model_names {cs_f r0_ohm r2_ohm_per_v2 r4_ohm_per_v4 h0_v h1 h2_per_v h3_per_v2
    lsb_v half_lsb quarter_lsb unit_sigma noise_v mismatch_seed noise_seed}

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
if {$netlist eq ""} {
    set sources [list [file join $root benches trim_logic_tb.sv] [file join $root logic trim_sar.sv] \
        [file join $root logic channel_sequencer.sv] [file join $root logic pilot_logic.sv] \
        [file join $root model sample_hold.sv]]
    set defines {}
    set images {15 trim_logic_tb.vvp 1 trim_logic_tb_1vote.vvp}
} else {
    if {![file isfile $netlist] || [file size $netlist] == 0} {
        fail "no netlist at $netlist"
    }
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        fail "PDK_ROOT is not set"
    }
    set cells [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd verilog]
    set cell_models [list [file join $cells primitives.v] [file join $cells sky130_fd_sc_hd.v]]
    foreach path $cell_models {
        if {![file isfile $path]} {
            fail "missing cell models $path"
        }
    }

    # The netlist's module is renamed, so that a wrapper named pilot_logic can take
    # the VOTES parameter that the netlist no longer has.
    set text [read_text $netlist]
    set count [regsub -all -line {^(\s*module\s+)pilot_logic\M} $text {\1pilot_logic_netlist} text]
    if {$count != 1} {
        fail "$netlist holds $count modules named pilot_logic, not one"
    }
    set renamed [file join $work pilot_logic_netlist.v]
    write_text $renamed "`timescale 1ns/1ps\n$text"

    # The lone sequencer of the bench stays RTL. The cells run at zero delay,
    # because their unit delay of 1 ns would outlast the 1 ps and 100 ps after
    # which the bench reads the outputs.
    set sources [list [file join $root benches trim_logic_tb.sv] \
        [file join $root logic channel_sequencer.sv] [file join $root model sample_hold.sv] \
        [file join $root benches pilot_logic_gates.sv] $renamed {*}$cell_models]
    set defines {-DFUNCTIONAL -DUNIT_DELAY=}
    set images {15 trim_logic_tb.vvp}
    puts "netlist $netlist"
}
set vote_counts [dict keys $images]
foreach {votes image} $images {
    if {[catch {exec iverilog -g2012 -Wall {*}$defines -Ptrim_logic_tb.VOTES=$votes \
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
    set text [read_text $log]
    if {[regexp -line {^(FATAL|ERROR|.*[Ss]egmentation).*$} $text line]} {
        fail "vvp $label reported: $line"
    }
    if {[catch {numbers_of [all_numbers [name_values $text] $log] $names $log} figures]} {
        fail "$label: $figures"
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
    set lines [dict get $figures misses]
    if {[dict get $figures powerups] <= 0} {
        incr ::failures
        lappend lines "FAIL [dict get $figures log]: no power-up ran"
    }
    lappend ::misses {*}$lines
    if {$::netlist ne ""} {
        sort_misses $lines
    }
}

# KNOWN MISSES AT GATE LEVEL
# The RTL reads an X or Z on cmp as 0 through ===, which synthesis turns into a
# plain wire, so the cells carry the unknown into the votes and the code. A search
# so fed keeps its unknown code until the next reset, one hld and one trk edge
# into the next case, whose first two samples are counted with it.
set unknown_cmp_cases {{cmp unknown (X)} {cmp floating (Z)} {majority 0} {majority 1}}
set known_misses {}
set other_misses {}

proc case_of {line} {
    if {![regexp {^(?:FAIL|UNKNOWN) ([^:]*):} $line match name]} {
        return ""
    }
    return [string trim $name]
}

proc sort_misses {lines} {
    set carried 0
    foreach line $lines {
        if {[case_of $line] in $::unknown_cmp_cases} {
            lappend ::known_misses $line
            set carried 2
        } elseif {$carried > 0 && [regexp {^UNKNOWN [^:]*: after (hld|trk) edge } $line]} {
            lappend ::known_misses $line
            incr carried -1
        } else {
            lappend ::other_misses $line
            set carried 0
        }
    }
}

# Every FAIL line, and the UNKNOWN lines as a count and the first one of each case
proc list_misses {label lines} {
    set counts [dict create]
    set firsts [dict create]
    foreach line $lines {
        if {[string match FAIL* $line]} {
            puts "$label $line"
            continue
        }
        set name [case_of $line]
        if {![dict exists $firsts $name]} {
            dict set firsts $name $line
        }
        dict incr counts $name
    }
    dict for {name count} $counts {
        puts "$label $count UNKNOWN in $name, the first: [dict get $firsts $name]"
    }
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
    foreach {votes image} $images {
        set figures [run_bench $image vote_${corner}_$votes \
            [list {*}[plusargs $changes] +cases=vote +powerups=$powerups] \
            [list {*}$counted share_pct wrong_code_pct]]
        tally $figures
        dict set shares $corner $votes share [dict get $figures share_pct]
        dict set shares $corner $votes wrong [dict get $figures wrong_code_pct]
    }
}

# FIGURES
if {$netlist eq ""} {
    set shown 40
    foreach line [lrange $misses 0 [expr {$shown - 1}]] {
        puts $line
    }
    if {[llength $misses] > $shown} {
        puts "[expr {[llength $misses] - $shown}] more failure lines are in the logs under $work"
    }
} else {
    list_misses "known X/Z miss:" $known_misses
    list_misses "miss:" $other_misses
    puts "every line is in the logs under $work"
}
puts "failures = $failures"
puts "unknown_outputs = $unknown_outputs"
puts [format "mismatch_delta_max_lsb = %.4f" $delta_max]
puts [format "mismatch_residual_max_mv = %.4f" $residual_max]
foreach votes $vote_counts {
    set worst 0.0
    foreach corner {ff_hot ss_cold} {
        set share [dict get $shares $corner $votes share]
        set worst [expr {max($worst, $share)}]
        puts [format "vote_share_%d_%s_pct = %.2f" $votes $corner $share]
    }
    puts [format "vote_share_%d_pct = %.2f" $votes $worst]
}
foreach votes $vote_counts {
    set worst 0.0
    foreach corner {ff_hot ss_cold} {
        set worst [expr {max($worst, [dict get $shares $corner $votes wrong])}]
    }
    puts [format "vote_wrong_code_%d_pct = %.2f" $votes $worst]
}
puts "vote_powerups = $powerups"

# The make target fails on misses outside the known X and Z cases only, which
# are listed above with the rest.
if {$netlist ne ""} {
    set known_failures [llength [lsearch -all $known_misses FAIL*]]
    set other_failures [llength [lsearch -all $other_misses FAIL*]]
    puts "known_xz_failures = $known_failures"
    puts "known_xz_unknown_outputs = [expr {[llength $known_misses] - $known_failures}]"
    puts "other_failures = $other_failures"
    puts "other_unknown_outputs = [expr {[llength $other_misses] - $other_failures}]"
    puts "the one-vote runs are not made at gate level, because the netlist searches with 15 votes"
    if {[llength $other_misses] > 0} {
        fail "[llength $other_misses] misses outside the known X and Z cases"
    }
}
