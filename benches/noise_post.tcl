source [file join [file dirname [info script]] noise_budget.tcl]

set work $env(SIGNOFF_DIR)
# ngspice names each fact with the plot that holds it (const.beta)
set facts [dict create]
dict for {name value} [noise_budget::read_values [file join $work noise_facts.txt]] {
    dict set facts [lindex [split $name .] end] $value
}
foreach name {beta cs ron_s3 gm1 x op_failures} {
    if {![dict exists $facts $name]} {
        error "noise_facts.txt has no $name"
    }
}
if {[dict get $facts op_failures] != 0} {
    error "the operating point checks failed, see run.log"
}

set result [noise_budget::budget \
    [noise_budget::read_values [file join $work noise_hold.txt]] \
    [noise_budget::read_values [file join $work noise_track.txt]] \
    [dict get $facts beta] [dict get $facts cs] $env(SIGNOFF_TEMP)]

# The sampled noise must be the full kT/C, or the bench is missing a source of it.
set ratio [dict get $result ktc_ratio]
if {$ratio < 0.85 || $ratio > 1.15} {
    error [format "track noise is %.3f of the expected kT/C" $ratio]
}

dict for {name value} $result {
    puts [format "%s = %.4g" $name $value]
}
puts [format "x = %.4g" [dict get $facts x]]
puts [format "beta = %.4g" [dict get $facts beta]]
