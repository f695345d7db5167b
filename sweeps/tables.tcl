source [file join [file dirname [info script]] .. benches text.tcl]

proc read_runs {path} {
    global cpu_seconds
    if {![file exists $path]} {
        return [dict create]
    }
    set text [read_text $path]

    set runs [dict create]
    foreach line [split $text \n] {
        if {[regexp {^cpu_user_s (\S+)$} $line -> seconds]} {
            set cpu_seconds [expr {$cpu_seconds + $seconds}]
        }
        if {![regexp {^(\w+) (\w+)((?: \w+=\S+)*): (.*)$} $line -> bench corner conditions rest]} {
            continue
        }
        set key [list $bench $corner]
        foreach condition [split [string trim $conditions]] {
            if {$condition eq ""} {
                continue
            }
            lassign [split $condition =] name value
            lappend key "$name=[format %g $value]"
        }

        # signoff shortens a long line, and the figures left out read "not printed"
        regsub { and \d+ more$} $rest "" rest
        set figures [dict create]
        foreach part [split [string map {", " \x1f} $rest] \x1f] {
            if {![regexp {^(\w+)=(\S+)$} $part -> name value]} {
                set figures [dict create fault $rest]
                break
            }
            dict set figures $name $value
        }
        dict set runs $key $figures
    }
    return $runs
}

# A point with no run, a failed run or a missing figure reads nan, and the
# script then exits 1 after writing the table.
proc figure {runs key name {where ""}} {
    global failures
    set where [string trim "$where $key"]
    if {![dict exists $runs $key]} {
        dict set failures $where "no run"
        return nan
    }
    set figures [dict get $runs $key]
    if {[dict exists $figures fault]} {
        dict set failures $where [dict get $figures fault]
        return nan
    }
    if {![dict exists $figures $name]} {
        dict set failures "$where $name" "not printed"
        return nan
    }
    set value [dict get $figures $name]
    if {![string is double -strict $value]} {
        dict set failures "$where $name" "is $value"
        return nan
    }
    return $value
}

proc write_table {path header rows} {
    set widths {}
    foreach column $header {
        lappend widths [string length $column]
    }
    foreach row $rows {
        set index 0
        foreach cell $row {
            lset widths $index [expr {max([lindex $widths $index], [string length $cell])}]
            incr index
        }
    }
    set lines {}
    foreach row [list $header {*}$rows] {
        set cells {}
        foreach cell $row width $widths {
            lappend cells [format %-*s $width $cell]
        }
        lappend lines [string trimright [join $cells "  "]]
    }
    write_text $path "[join $lines \n]\n"
    puts [join $lines \n]
}

proc rounded {value digits} {
    if {$value eq "nan"} {
        return nan
    }
    return [format %.${digits}f $value]
}

# SUPPLY
proc supply {table log supplies} {
    set runs [read_runs $log]
    set header {vdd_v}
    foreach quantity {sfdr sndr} {
        foreach circuit {pilot tg} {
            foreach process {tt ss} {
                lappend header ${quantity}_${circuit}_${process}_db
            }
        }
    }
    set rows {}
    foreach vdd $supplies {
        set row [list [format %.2f $vdd]]
        foreach quantity {sfdr sndr} {
            foreach bench {sfdr sfdr_tg} {
                foreach corner {tt ss_27} {
                    set key [list $bench $corner "vdd=[format %g $vdd]"]
                    lappend row [rounded [figure $runs $key ${quantity}_db] 1]
                }
            }
        }
        lappend rows $row
    }
    write_table $table $header $rows
}

# FREQUENCY
proc frequency {table log bins} {
    set runs [read_runs $log]
    set rows {}
    foreach bin $bins {
        set key [list sfdr_tone tt "tone_bin=[format %g $bin]"]
        lappend rows [list $bin [format %.3f [expr {$bin * 1e3 / 64}]] \
            [rounded [figure $runs $key sfdr_db] 1] \
            [rounded [figure $runs $key sndr_db] 1] \
            [figure $runs $key spur_bin]]
    }
    write_table $table {tone_bin tone_khz sfdr_db sndr_db spur_bin} $rows
}

# S3 WIDTH
proc pfet_width {folder width} {
    global failures
    set path [file join $folder flip_switches_s3_$width.spice]
    if {[catch {read_text $path} text]} {
        dict set failures "S3 $width um" "no $path"
        return nan
    }
    if {![regexp -line {^XMs3pP .* w=(\S+) } $text -> pfet]} {
        dict set failures "S3 $width um" "no XMs3pP width in $path"
        return nan
    }
    return $pfet
}

# The hold time constant is that of a single pole at the loop's crossover.
proc x {table folder widths} {
    set rows {}
    foreach width $widths {
        set runs [read_runs [file join $folder $width.log]]
        set noise [list noise tt temp=85]
        set stability [list stability tt]
        set where "S3 $width um,"
        set crossover [figure $runs $stability diff_crossover $where]
        set tau [expr {$crossover eq "nan" ? "nan" : 1e9 / (2 * acos(-1) * $crossover)}]
        lappend rows [list $width [pfet_width $folder $width] \
            [rounded [figure $runs $noise x $where] 3] \
            [rounded [figure $runs $noise noise_uv $where] 1] \
            [rounded [figure $runs $noise hold_uv $where] 1] \
            [rounded [figure $runs $noise switch_share_pct $where] 1] \
            [rounded [figure $runs $noise ota_share_pct $where] 1] \
            [rounded [expr {$crossover eq "nan" ? "nan" : $crossover / 1e6}] 2] \
            [rounded $tau 1] \
            [rounded [figure $runs $stability pm_diff_deg $where] 1] \
            [rounded [figure $runs $noise gm1_ms $where] 4] \
            [rounded [figure $runs $noise nf $where] 2]]
    }
    write_table $table {s3_nfet_um s3_pfet_um x noise_uv hold_uv switch_share_pct ota_share_pct crossover_mhz tau_ns pm_hold_deg gm1_ms nf} $rows
}

set failures [dict create]
set cpu_seconds 0.0
set arguments [lassign $argv sweep table]
switch -- $sweep {
    supply {
        lassign $arguments log supplies
        supply $table $log [split $supplies ,]
    }
    frequency {
        lassign $arguments log bins
        frequency $table $log [split $bins ,]
    }
    x {
        lassign $arguments folder widths
        x $table $folder [split $widths ,]
    }
    default {
        error "usage: tables.tcl supply|frequency|x TABLE ..."
    }
}

puts [format "cpu_user_min = %.1f" [expr {$cpu_seconds / 60}]]
if {[dict size $failures] > 0} {
    puts "points without a figure:"
    dict for {where reason} $failures {
        puts "  $where: $reason"
    }
    exit 1
}
