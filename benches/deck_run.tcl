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

# Runs ngspice on a deck and returns its "figure NAME = VALUE" lines as a dict, or
# with an empty prefix the "NAME = VALUE" lines of print. Every name in names must
# be there and numeric.
proc run_deck {deck log names {prefix "figure "}} {
    if {[catch {exec ngspice -b $deck > $log 2>@1} message]} {
        fail "ngspice failed, see $log: $message"
    }
    set channel [open $log r]
    set text [read $channel]
    close $channel
    foreach pattern {{failed!} {[Ee]rror}} {
        if {[regexp -line "^.*$pattern.*\$" $text line]} {
            fail "ngspice reported: $line"
        }
    }
    set figures [dict create]
    foreach {match name value} [regexp -all -inline -line "^$prefix\(\\w+\) = \(\\S+\)\\s*\$" $text] {
        if {![string is double -strict $value]} {
            fail "figure $name is not numeric: $value"
        }
        dict set figures $name $value
    }
    foreach name $names {
        if {![dict exists $figures $name]} {
            fail "no figure $name in $log"
        }
    }
    return $figures
}

# Runs ngspice on a deck from the given folder, where the deck writes its files
proc run_deck_in {folder deck log what} {
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b $deck > $log 2>@1} message]
    cd $here
    if {$status} {
        fail "$what failed, see $log: $message"
    }
}
