# Checks of the design that the sign-off rows do not make. A failing check that
# signoff/pending lists under own:NAME is printed as a listed miss. A check that
# could not run always fails.

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

proc listed {name} {
    set channel [open signoff/pending r]
    set text [read $channel]
    close $channel
    return [regexp -line "^own:$name\\s+\\S+" $text]
}

set passed 0
set failed 0
set missed 0

proc report {name ok message {ran 1}} {
    global passed failed missed
    if {!$ran} {
        puts "FAIL $name (could not run): $message"
        incr failed
    } elseif {$ok} {
        puts "PASS $name: $message"
        incr passed
    } elseif {[listed $name]} {
        puts "MISS $name (listed in signoff/pending): $message"
        incr missed
    } else {
        puts "FAIL $name: $message"
        incr failed
    }
}

# Reads "name = number" lines of one bench's post output
proc figures {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set values [dict create]
    foreach {match name value} [regexp -all -inline -line {^(\w+) = (\S+)$} $text] {
        dict set values $name $value
    }
    return $values
}

# SAMPLER STRESS AT FF_HOT
# Every terminal pair of every sampler_core device, over the full-scale staircase of
# the function bench with the input common mode 50 mV high. With --from DIR the
# function run of a finished signoff run is read, else the bench is run here.
proc stress_check {post} {
    set values [figures $post]
    if {![dict exists $values stress_v] || ![dict exists $values stress_boosted_v]} {
        report stress_ff_hot 0 "no stress figures in $post" 0
        return
    }
    set worst [dict get $values stress_v]
    set channel [open $post r]
    set detail [lindex [split [read $channel] \n] 0]
    close $channel
    report stress_ff_hot [expr {$worst <= 1.98}] \
        [format "worst pair %.4f V, boosted path %.4f V, limit 1.98 V (%s)" \
            $worst [dict get $values stress_boosted_v] [string trim $detail]]
}

if {[lindex $argv 0] eq "--from"} {
    set post [file join [lindex $argv 1] function ff_hot post.log]
    if {![file exists $post]} {
        report stress_ff_hot 0 "no function run at ff_hot in [lindex $argv 1]" 0
    } else {
        stress_check $post
    }
} elseif {[catch {exec signoff sim signoff/pilot_track.toml function --corner ff_hot 2>@1} output]} {
    report stress_ff_hot 0 "the function bench did not run at ff_hot: [lindex [split $output \n] end]" 0
} else {
    stress_check build/signoff/pilot_track.sim.function/spec/function/ff_hot/post.log
}

puts "listed misses: $missed"
puts "checks: $passed passed, $failed failed"
exit [expr {$failed > 0}]
