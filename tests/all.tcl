# Runs every tests/*.test file in its own tclsh and sums the counts

set here [file dirname [file normalize [info script]]]
set passed 0
set failed 0
set broken 0

foreach path [lsort [glob -directory $here *.test]] {
    set status [catch {exec tclsh $path 2>@1} output]
    puts $output
    if {[regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total pass skip fail]} {
        incr passed $pass
        incr failed $fail
        if {$skip > 0} {
            puts "[file tail $path]: $skip skipped tests count as failures"
            incr failed $skip
        }
    } else {
        puts "[file tail $path]: no test summary, counted as a failure"
        incr broken
    }
}

incr failed $broken
puts "tcltest: $passed passed, $failed failed"
exit [expr {$failed > 0}]
