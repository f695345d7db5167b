# Model parameters from this corner's block runs, then SNDR and SFDR of a long record with the 85 C noise

set bench model
set root [pwd]
source [file join $root benches model_common.tcl]
require_environment
set work $::env(SIGNOFF_DIR)

set parameters [model::block_parameters $root $work 1e-4]
model::print_parameters $parameters

# Bin 1983 of 4096 at 1 MS/s is 484.1 kHz, next to the transistor record's tone
set record [model::record $root $work $parameters 4096 1983 526e-9 model_record]
set result [spectrum::analyse $record 4096 1983]

puts [format "sndr_db = %.3f" [dict get $result sndr_db]]
puts [format "sfdr_db = %.3f" [dict get $result sfdr_db]]
puts [format "spur_bin = %d" [dict get $result spur_bin]]
