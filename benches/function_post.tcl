source [file join [file dirname [info script]] stress.tcl]

set work $env(SIGNOFF_DIR)
set supply $env(SIGNOFF_VDD)

# SAMPLER DEVICES
set subckts [stress::read_subckts [list [file join $work cells.spice] circuits/sample_hold.spice]]
lassign [stress::top_instance benches/fixture.inc xdut] nodes subckt
set devices {}
foreach device [stress::devices $subckts xdut $subckt $nodes] {
    if {[string match xdut.xcore.* [lindex $device 0]]} {
        lappend devices $device
    }
}
if {[llength $devices] == 0} {
    error "no sampler_core device found"
}
set nets {}
foreach device $devices {
    foreach net [lrange $device 1 4] {
        if {$net ni $nets} {
            lappend nets $net
        }
    }
}

# WORST PAIRS
set columns [stress::read_raw [file join $work stress.raw] $nets]
set ranked [stress::per_device $devices $columns]

# A device is on the boosted path when one of its terminals rises 0.1 V above the supply.
set worst_boosted 0.0
foreach entry $ranked {
    if {[lindex $entry 3] > $supply + 0.1} {
        set worst_boosted [expr {max($worst_boosted, [lindex $entry 2])}]
    }
}

foreach entry [lrange $ranked 0 4] {
    lassign $entry device pair volts
    puts [format "stress: %-40s %s %.4f V" $device $pair $volts]
}
puts [format "stress_v = %.4f" [lindex $ranked 0 2]]
puts [format "stress_boosted_v = %.4f" $worst_boosted]
puts "stress_devices = [llength $devices]"
