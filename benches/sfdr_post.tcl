source [file join [file dirname [info script]] spectrum.tcl]

set record [spectrum::read_record [file join $env(SIGNOFF_DIR) held.dat]]
set result [spectrum::analyse $record 64 31]

puts [format "sfdr_db = %.3f" [dict get $result sfdr_db]]
puts [format "sndr_db = %.3f" [dict get $result sndr_db]]
puts [format "spur_bin = %d" [dict get $result spur_bin]]
