source [file join [file dirname [info script]] text.tcl]

proc fail {message} {
    puts stderr "$::bench: $message"
    exit 1
}

proc require_environment {} {
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            fail "$name is not set"
        }
    }
}

# First line of an ngspice log that reports a failure, or an empty string. A failed
# meas prints "failed!", keeps its old value and leaves the exit status at 0. The
# echoed title and a printed vector whose name holds the word (op_cm_error_mv = 0.12)
# are not messages, so they are skipped.
proc log_failure {text} {
    regsub -all -line {^Circuit: .*$} $text {} text
    foreach pattern {{failed!} {\m(?:[Ee]rror|ERROR)\M(?!\s*=)}} {
        if {[regexp -line "^.*$pattern.*\$" $text line]} {
            return $line
        }
    }
    return ""
}

proc scan_log {log what} {
    if {[catch {read_text $log} text]} {
        fail "$what left no log: $text"
    }
    set line [log_failure $text]
    if {$line ne ""} {
        fail "$what failed, see $log: $line"
    }
    return $text
}

# Runs ngspice on a deck and returns its "figure NAME = VALUE" lines as a dict, or
# with an empty prefix the "NAME = VALUE" lines of print. Every name in names must
# be there and numeric.
proc run_deck {deck log names {prefix "figure "}} {
    if {[catch {exec ngspice -b $deck > $log 2>@1} message]} {
        fail "ngspice failed, see $log: $message"
    }
    set text [scan_log $log ngspice]
    if {[catch {numbers_of [all_numbers [name_values $text $prefix] $log] $names $log} figures]} {
        fail $figures
    }
    return $figures
}

# Runs ngspice on a deck from the given folder, where the deck writes its files, and
# returns the log
proc run_deck_in {folder deck log what} {
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b $deck > $log 2>@1} message]
    cd $here
    if {$status} {
        fail "$what failed, see $log: $message"
    }
    scan_log $log $what
}
