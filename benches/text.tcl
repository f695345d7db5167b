# FILES
proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc append_line {path line} {
    set channel [open $path a]
    puts $channel $line
    close $channel
}

# NAME = VALUE LINES
# Every "name = value" line of a text whose name starts with prefix, as a dict of
# the names without it, in the form that print and echo write. Other lines, such as
# a meas line with its point after the value, are left alone.
proc name_values {text {prefix ""}} {
    set values [dict create]
    foreach {match name value} [regexp -all -inline -line "^$prefix\(\\w+\) = \(\\S+\)\\s*\$" $text] {
        dict set values $name $value
    }
    return $values
}

# An error that names the first value that is not a number, so that a garbled
# figure fails wherever it stands
proc all_numbers {values where} {
    dict for {name value} $values {
        if {![string is double -strict $value] || [catch {expr {double($value)}}]} {
            error "figure $name in $where is not a number: $value"
        }
    }
    return $values
}

# The value of every name in names, each a number, or an error that names the first
# one missing or not numeric
proc numbers_of {values names where} {
    foreach name $names {
        if {![dict exists $values $name]} {
            error "no figure $name in $where"
        }
        set value [dict get $values $name]
        if {![string is double -strict $value] || [catch {expr {double($value)}}]} {
            error "figure $name in $where is not a number: $value"
        }
    }
    return $values
}

# SPICE INCLUDES
# The deck text with every .include of a project file replaced by that file's text,
# so that a deck written elsewhere keeps its includes and its net names can be
# mapped. A path is taken from the project's root, then from the including file's
# folder, as signoff reads them.
proc expand_includes {text root {folder ""}} {
    set lines {}
    foreach line [split $text \n] {
        if {[regexp {^\.include\s+(\S+)\s*$} $line -> path] && [file pathtype $path] eq "relative"} {
            set found ""
            foreach base [list $root $folder] {
                if {$base ne "" && [file isfile [file join $base $path]]} {
                    set found [file join $base $path]
                    break
                }
            }
            if {$found eq ""} {
                error "included file $path not found"
            }
            lappend lines [expand_includes [string trimright [read_text $found] \n] $root [file dirname $found]]
        } else {
            lappend lines $line
        }
    }
    return [join $lines \n]
}
