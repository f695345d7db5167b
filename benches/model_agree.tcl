# Transistor sfdr record against the model's record of the same 64 samples

set bench model_agree
set root [pwd]
source [file join $root benches model_common.tcl]
require_environment
set work $::env(SIGNOFF_DIR)

set parameters [model::block_parameters $root $work 1e-5]

# The transistor transient is noiseless, so the model runs without its noise too.
# With the 85 C noise its own 64-sample floor would sit near 82 dB.
dict set parameters noise_v [list 0 V "off, as in the noiseless transistor transient"]
model::print_parameters $parameters

# TRANSISTORS
set lines [split [read_text [file join $root benches sfdr.sp]] \n]
set deck [file join $work sfdr.sp]
write_text $deck [join [list [lindex $lines 0] \
    ".include $::env(SIGNOFF_HEADER)\n.include $::env(SIGNOFF_NETLIST)" \
    [string map [list "include circuits/" "include $root/circuits/" "include benches/" "include $root/benches/"] \
        [join [lrange $lines 1 end] \n]]] \n]\n

set log [run_deck_in $work $deck [file join $work sfdr.log] "sfdr run"]
if {![regexp -line {^record starts at cycle (\d+):} $log -> record_start]} {
    fail "the sfdr run wrote no record, see $work/sfdr.log"
}
if {[catch {spectrum::read_record [file join $work held.dat]} transistor_record]} {
    fail "transistor record: $transistor_record"
}
set transistor [spectrum::analyse $transistor_record 64 31]

# MODEL
# The same tone sampled at 526 ns of the same cycles
set model_record [model::record $root $work $parameters 64 31 [expr {$record_start * 1e-6 + 526e-9}] model_record]
set model [spectrum::analyse $model_record 64 31]

set largest 0.0
foreach value $transistor_record other $model_record {
    set largest [expr {max($largest, abs($value - $other))}]
}

puts [format "record_start = %d" $record_start]
puts [format "sfdr_transistor_db = %.3f" [dict get $transistor sfdr_db]]
puts [format "sfdr_model_db = %.3f" [dict get $model sfdr_db]]
puts [format "spur_bin_transistor = %d" [dict get $transistor spur_bin]]
puts [format "spur_bin_model = %d" [dict get $model spur_bin]]
puts [format "spur_transistor_dbc = %.3f" [dict get $transistor spur_dbc]]
puts [format "spur_model_dbc = %.3f" [dict get $model spur_dbc]]
puts [format "largest spur: transistors bin %d at %.2f dBc (model %.2f dBc there), model bin %d at %.2f dBc (transistors %.2f dBc there)" \
    [dict get $transistor spur_bin] [dict get $transistor spur_dbc] \
    [spectrum::bin_dbc $model_record 64 31 [dict get $transistor spur_bin]] \
    [dict get $model spur_bin] [dict get $model spur_dbc] \
    [spectrum::bin_dbc $transistor_record 64 31 [dict get $model spur_bin]]]
puts [format "sample_difference_uv = %.2f" [expr {$largest * 1e6}]]
puts [format "sfdr_delta_db = %.3f" [expr {abs([dict get $model sfdr_db] - [dict get $transistor sfdr_db])}]]
