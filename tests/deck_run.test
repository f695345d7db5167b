package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set bench deck_run_test
source [file join $root benches deck_run.tcl]

# LOG PATTERNS
test log-meas-failed {a failed meas is a failure} -body {
    log_failure "Note: No compatibility mode selected!\n meas tran v_end find v(out) at=200u failed!\n\nv_end = 6.3e-01\n"
} -result { meas tran v_end find v(out) at=200u failed!}

test log-error-message {an ngspice error message is a failure} -body {
    log_failure "Doing analysis at TEMP = 27.000000\nError: no such vector v(nowhere)\n"
} -result {Error: no such vector v(nowhere)}

test log-error-capitals {an error message in capitals is a failure} -body {
    log_failure "ERROR: (internal)  This operation is not defined for vectors of length 0\n"
} -result {ERROR: (internal)  This operation is not defined for vectors of length 0}

test log-printed-names {printed names holding the word are values} -body {
    log_failure "op1.state = 0.000000000e+00\nop1.op_cm_error_mv = -8.690717370e-01\nerror = 3.1e-04\nop_failures = 0\n"
} -result {}

test log-title {the echoed title is not a message} -body {
    log_failure "Circuit: settle: error 450 ns after a 1.4 V step\n\nDoing analysis at TEMP = 27.000000\n"
} -result {}

# RUNS
# fail exits, so each run goes through a child tclsh, which returns its status and messages.
set runner [makeFile {
    set bench case
    lassign $argv deck_run procedure folder deck log
    source $deck_run
    switch -- $procedure {
        run_deck_in { run_deck_in $folder $deck $log "case run" }
        run_deck { run_deck $deck $log {v_end} {} }
    }
    puts "accepted"
} run_case.tcl]
set work [makeDirectory deck_run_work]

proc run_case {procedure name} {
    set deck [file join $::root tests cases $name.sp]
    set log [file join $::work $name.log]
    set status [catch {exec tclsh $::runner [file join $::root benches deck_run.tcl] \
        $procedure $::work $deck $log 2>@1} output]
    return [list $status [string trim $output]]
}

test run-in-failed-meas {run_deck_in refuses a deck whose meas failed} -body {
    run_case run_deck_in meas_failed
} -match glob -result {1 {case: case run failed, see *meas_failed.log: * failed!*}}

test run-in-clean {run_deck_in accepts a deck whose measures all found their points} -body {
    run_case run_deck_in meas_clean
} -result {0 accepted}

test run-failed-meas {run_deck refuses a deck whose meas failed} -body {
    run_case run_deck meas_failed
} -match glob -result {1 {case: ngspice failed, see *meas_failed.log: * failed!*}}

test run-clean {run_deck reads a deck whose measures all found their points} -body {
    run_case run_deck meas_clean
} -result {0 accepted}

cleanupTests
