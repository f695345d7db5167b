# Worst voltage across any two terminals of the sampler devices in a transient

namespace eval ::stress {}

# Subcircuit definitions of SPICE files: name -> {ports lines}
proc ::stress::read_subckts {paths} {
    set subckts [dict create]
    foreach path $paths {
        set channel [open $path r]
        set text [string tolower [read $channel]]
        close $channel

        # Join continuation lines, drop comments
        set lines {}
        foreach line [split $text \n] {
            regsub {[;$].*} $line {} line
            set line [string trim $line]
            if {$line eq "" || [string index $line 0] eq "*"} {
                continue
            }
            if {[string index $line 0] eq "+" && [llength $lines] > 0} {
                lset lines end "[lindex $lines end] [string range $line 1 end]"
            } else {
                lappend lines $line
            }
        }

        set current ""
        foreach line $lines {
            set words [regexp -all -inline {\S+} $line]
            switch -- [lindex $words 0] {
                .subckt {
                    set current [lindex $words 1]
                    set ports {}
                    foreach word [lrange $words 2 end] {
                        if {[string first = $word] < 0} {
                            lappend ports $word
                        }
                    }
                    dict set subckts $current [list $ports {}]
                }
                .ends {
                    set current ""
                }
                default {
                    if {$current ne ""} {
                        lassign [dict get $subckts $current] ports body
                        lappend body $words
                        dict set subckts $current [list $ports $body]
                    }
                }
            }
        }
    }
    return $subckts
}

# Nodes and subcircuit name of an instance line, parameters left out
proc ::stress::instance {words} {
    set nodes {}
    foreach word [lrange $words 1 end] {
        if {[string first = $word] < 0} {
            lappend nodes $word
        }
    }
    return [list [lrange $nodes 0 end-1] [lindex $nodes end]]
}

# Flattens one instance into MOS devices: a list of {path d g s b}, with nets named
# as ngspice names them from the top level
proc ::stress::devices {subckts path subckt nodes} {
    if {![dict exists $subckts $subckt]} {
        error "no subcircuit $subckt"
    }
    lassign [dict get $subckts $subckt] ports body
    if {[llength $ports] != [llength $nodes]} {
        error "$path: $subckt has [llength $ports] ports, the instance gives [llength $nodes]"
    }
    set map [dict create]
    foreach port $ports node $nodes {
        dict set map $port $node
    }

    set found {}
    foreach words $body {
        set name [lindex $words 0]
        if {[string index $name 0] ne "x"} {
            continue
        }
        lassign [instance $words] inner child
        set flat {}
        foreach node $inner {
            if {[dict exists $map $node]} {
                lappend flat [dict get $map $node]
            } else {
                lappend flat $path.$node
            }
        }
        if {[string match sky130_fd_pr__*fet_* $child]} {
            if {[llength $flat] != 4} {
                error "$path.$name: a MOS with [llength $flat] terminals"
            }
            lappend found [list $path.$name {*}$flat]
        } elseif {![string match sky130_fd_pr__* $child]} {
            lappend found {*}[devices $subckts $path.$name $child $flat]
        }
    }
    return $found
}

# Reads wrdata output written with wr_singlescale and wr_vecnames: a header of names,
# then rows of numbers. Returns name -> list of values.
proc ::stress::read_table {path} {
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    if {[llength $lines] < 2} {
        error "$path holds no samples"
    }
    set names [regexp -all -inline {\S+} [string tolower [lindex $lines 0]]]
    set columns [dict create]
    foreach name $names {
        regsub {^v\((.*)\)$} $name {\1} name
        dict set columns $name {}
    }
    set keys [dict keys $columns]
    set row 1
    foreach line [lrange $lines 1 end] {
        incr row
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] != [llength $keys]} {
            error "$path line $row has [llength $values] values, the header [llength $keys] names"
        }
        foreach key $keys value $values {
            if {![string is double -strict $value] || [catch {expr {double($value)}}]} {
                error "$path line $row: $value is not a number"
            }
            dict lappend columns $key $value
        }
    }
    return $columns
}

# Worst |V| across any two terminals: returns {volts device pair}
proc ::stress::worst {devices columns} {
    set worst [list -1.0 "" ""]
    set terminals {d g s b}
    foreach device $devices {
        set nets [lrange $device 1 4]
        set waves {}
        foreach net $nets {
            if {$net eq "0"} {
                lappend waves {}
            } elseif {[dict exists $columns $net]} {
                lappend waves [dict get $columns $net]
            } else {
                error "[lindex $device 0]: net $net was not saved"
            }
        }
        for {set i 0} {$i < 4} {incr i} {
            for {set j [expr {$i + 1}]} {$j < 4} {incr j} {
                set a [lindex $waves $i]
                set b [lindex $waves $j]
                if {$a eq "" && $b eq ""} {
                    continue
                }
                if {$a eq ""} {
                    set a [lrepeat [llength $b] 0.0]
                }
                if {$b eq ""} {
                    set b [lrepeat [llength $a] 0.0]
                }
                foreach va $a vb $b {
                    set v [expr {abs($va - $vb)}]
                    if {$v > [lindex $worst 0]} {
                        set worst [list $v [lindex $device 0] \
                            "[lindex $terminals $i][lindex $terminals $j]"]
                    }
                }
            }
        }
    }
    if {[lindex $worst 0] < 0} {
        error "no device to check"
    }
    return $worst
}
