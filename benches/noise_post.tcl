source [file join [file dirname [info script]] noise_budget.tcl]

set result [noise_budget::from_run $env(SIGNOFF_DIR) $env(SIGNOFF_TEMP)]
dict for {name value} $result {
    if {$name ni {x beta cs cs_drawn}} {
        puts [format "%s = %.4g" $name $value]
    }
}
puts [format "x = %.4g" [dict get $result x]]
puts [format "beta = %.4g" [dict get $result beta]]
puts [format "cs_pf = %.4g" [expr {[dict get $result cs] * 1e12}]]
puts [format "cs_drawn_pf = %.4g" [expr {[dict get $result cs_drawn] * 1e12}]]
