source [file join [file dirname [info script]] spectrum.tcl]

set record [spectrum::read_record [file join $env(SIGNOFF_DIR) held.dat]]
set power [spectrum::bins $record 16]

# Full scale is the 1.4 Vpp differential tone
set full_scale [expr {0.7 ** 2 / 2}]
set tone [dict get $power 7]
if {$tone <= 0} {
    error "no power in the tone bin"
}
puts [format "isolation_db = %.2f" [expr {10 * log10($full_scale / $tone)}]]
puts [format "tone_uv = %.3f" [expr {sqrt(2 * $tone) * 1e6}]]
