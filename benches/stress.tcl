# Worst voltage across any two terminals of the sampler devices in a transient

source [file join [file dirname [info script]] text.tcl]

namespace eval ::stress {}

# Subcircuit definitions of SPICE files: name -> {ports lines}
proc ::stress::read_subckts {paths} {
    set subckts [dict create]
    foreach path $paths {
        set text [string tolower [read_text $path]]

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

# Nodes and subcircuit of one top-level instance line of a deck fragment
proc ::stress::top_instance {path name} {
    set text [string tolower [read_text $path]]
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] eq [string tolower $name]} {
            return [instance $words]
        }
    }
    error "$path has no instance $name"
}

# Worst |V| across any two terminals of each device: a list of
# {device pair volts highest_terminal_volts}, one entry a device, worst first
proc ::stress::per_device {devices columns} {
    set terminals {d g s b}
    set result {}
    foreach device $devices {
        set waves {}
        foreach net [lrange $device 1 4] {
            if {$net eq "0"} {
                lappend waves {}
            } elseif {[dict exists $columns $net]} {
                lappend waves [dict get $columns $net]
            } else {
                error "[lindex $device 0]: net $net was not saved"
            }
        }
        set length 0
        foreach wave $waves {
            set length [expr {max($length, [llength $wave])}]
        }
        if {$length == 0} {
            continue
        }
        set zero [lrepeat $length 0.0]
        set waves [lmap wave $waves {expr {$wave eq "" ? $zero : $wave}}]

        set worst -1.0
        set worst_pair ""
        set highest -1e9
        foreach wave $waves {
            foreach value $wave {
                if {$value > $highest} {
                    set highest $value
                }
            }
        }
        for {set i 0} {$i < 4} {incr i} {
            for {set j [expr {$i + 1}]} {$j < 4} {incr j} {
                foreach a [lindex $waves $i] b [lindex $waves $j] {
                    set v [expr {abs($a - $b)}]
                    if {$v > $worst} {
                        set worst $v
                        set worst_pair [lindex $terminals $i][lindex $terminals $j]
                    }
                }
            }
        }
        lappend result [list [lindex $device 0] $worst_pair $worst $highest]
    }
    if {[llength $result] == 0} {
        error "no device to check"
    }
    return [lsort -real -decreasing -index 2 $result]
}

# Worst entry of each block, a block being the instance depth levels from the top
# (xdut.xamp for xdut.xamp.xm1 at depth 2), or the instance that holds the device
# when that is nearer the top: block -> entry, from a list ranked worst first
proc ::stress::per_block {ranked {depth 2}} {
    set blocks [dict create]
    foreach entry $ranked {
        set path [split [lindex $entry 0] .]
        set block [join [lrange $path 0 [expr {min($depth, [llength $path] - 1) - 1}]] .]
        if {![dict exists $blocks $block] || [lindex $entry 2] > [lindex [dict get $blocks $block] 2]} {
            dict set blocks $block $entry
        }
    }
    return $blocks
}

# Reads an ngspice binary raw file of one real plot. Returns name -> list of values,
# with node names as written (v(...) removed) and the scale under "time".
proc ::stress::read_raw {path {wanted {}}} {
    set channel [open $path rb]
    set header ""
    while {[gets $channel line] >= 0} {
        if {$line eq "Binary:"} {
            break
        }
        append header $line \n
    }
    if {![regexp -line {^No\. Variables:\s*(\d+)} $header -> count] ||
        ![regexp -line {^No\. Points:\s*(\d+)} $header -> points]} {
        close $channel
        error "$path has no binary raw header"
    }
    if {![regexp -line {^Flags:\s*real} $header]} {
        close $channel
        error "$path is not a real plot"
    }
    set names {}
    set listing [lindex [regexp -inline {Variables:\n(.*)$} $header] 1]
    foreach line [split [string trim $listing] \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] < 3} {
            break
        }
        set name [string tolower [lindex $words 1]]
        regsub {^v\((.*)\)$} $name {\1} name
        lappend names $name
    }
    if {[llength $names] != $count} {
        close $channel
        error "$path lists [llength $names] variables, its header says $count"
    }
    set data [read $channel]
    close $channel
    if {[string length $data] != 8 * $count * $points} {
        error "$path holds [string length $data] bytes, expected [expr {8 * $count * $points}]"
    }
    binary scan $data q* values

    set columns [dict create]
    for {set i 0} {$i < $count} {incr i} {
        if {$i > 0 && [llength $wanted] > 0 && [lindex $names $i] ni $wanted} {
            continue
        }
        set column {}
        for {set k $i} {$k < $count * $points} {incr k $count} {
            lappend column [lindex $values $k]
        }
        dict set columns [lindex $names $i] $column
    }
    return $columns
}

# Checks every device of one top-level instance of a deck over a transient saved
# with every node, and prints the five worst devices, the worst of each block and
# the figures stress_v, stress_boosted_v and stress_devices. Every block listed must
# hold a device.
proc ::stress::report {raw spice_files fixture instance blocks supply {depth 2}} {
    set subckts [read_subckts $spice_files]
    lassign [top_instance $fixture $instance] nodes subckt
    set devices [devices $subckts [string tolower $instance] $subckt $nodes]
    foreach block $blocks {
        if {[lsearch -glob $devices "$block.*"] < 0} {
            error "no device of $block found"
        }
    }
    set nets {}
    foreach device $devices {
        foreach net [lrange $device 1 4] {
            if {$net ni $nets} {
                lappend nets $net
            }
        }
    }

    # WORST PAIRS
    set columns [read_raw $raw $nets]
    set ranked [per_device $devices $columns]

    # A device is on the boosted path when one of its terminals rises 0.1 V above the supply.
    set worst_boosted 0.0
    foreach entry $ranked {
        if {[lindex $entry 3] > $supply + 0.1} {
            set worst_boosted [expr {max($worst_boosted, [lindex $entry 2])}]
        }
    }

    foreach entry [lrange $ranked 0 4] {
        lassign $entry device pair volts
        puts [format "stress: %-40s %s %.4f V" $device $pair $volts]
    }
    dict for {block entry} [per_block $ranked $depth] {
        lassign $entry device pair volts
        puts [format "stress block %-12s %-40s %s %.4f V" $block $device $pair $volts]
    }
    puts [format "stress_v = %.4f" [lindex $ranked 0 2]]
    puts [format "stress_boosted_v = %.4f" $worst_boosted]
    puts "stress_devices = [llength $devices]"
}
