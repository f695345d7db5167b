source [file join [file dirname [info script]] .. benches spectrum.tcl]

set bin $env(SIGNOFF_TONE_BIN)
if {![string is double -strict $bin] || $bin != round($bin)} {
    error "tone_bin must be a whole bin number, got $bin"
}
set bin [expr {int(round($bin))}]

set record [spectrum::read_record [file join $env(SIGNOFF_DIR) held.dat]]
set result [spectrum::analyse $record 64 $bin]

puts [format "sfdr_db = %.3f" [dict get $result sfdr_db]]
puts [format "sndr_db = %.3f" [dict get $result sndr_db]]
puts [format "spur_bin = %d" [dict get $result spur_bin]]
