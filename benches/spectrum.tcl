# Coherent single-tone spectrum of a held-sample record

namespace eval ::spectrum {
    namespace export analyse bin_dbc bins read_record
}

# In-place iterative radix-2 FFT of parallel lists of real and imaginary parts
proc ::spectrum::fft {re im} {
    set n [llength $re]

    set j 0
    for {set i 0} {$i < $n - 1} {incr i} {
        if {$i < $j} {
            set t [lindex $re $i]; lset re $i [lindex $re $j]; lset re $j $t
            set t [lindex $im $i]; lset im $i [lindex $im $j]; lset im $j $t
        }
        set k [expr {$n >> 1}]
        while {$k <= $j} {
            set j [expr {$j - $k}]
            set k [expr {$k >> 1}]
        }
        set j [expr {$j + $k}]
    }

    set pi [expr {acos(-1.0)}]
    for {set span 1} {$span < $n} {set span [expr {$span * 2}]} {
        set step [expr {-$pi / $span}]
        for {set m 0} {$m < $span} {incr m} {
            set wr [expr {cos($m * $step)}]
            set wi [expr {sin($m * $step)}]
            for {set a $m} {$a < $n} {incr a [expr {2 * $span}]} {
                set b [expr {$a + $span}]
                set br [lindex $re $b]
                set bi [lindex $im $b]
                set tr [expr {$wr * $br - $wi * $bi}]
                set ti [expr {$wr * $bi + $wi * $br}]
                set ar [lindex $re $a]
                set ai [lindex $im $a]
                lset re $b [expr {$ar - $tr}]
                lset im $b [expr {$ai - $ti}]
                lset re $a [expr {$ar + $tr}]
                lset im $a [expr {$ai + $ti}]
            }
        }
    }
    return [list $re $im]
}

# Reads an ngspice wrdata file of one vector: an index and a value per line,
# the index counting up from 0. Blank lines are skipped, anything else is an error.
proc ::spectrum::read_record {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set record {}
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 2} {
            error "record line $line_number is not an index and a value: $line"
        }
        lassign $fields index value
        if {![string is double -strict $index] || $index != [llength $record]} {
            error "record line $line_number has index $index, expected [llength $record]"
        }
        lappend record $value
    }
    return $record
}

# One-sided power of each bin from 1 to length/2 of a coherent record, as a dict,
# in the record's units squared. DC is left out and Nyquist counted once.
proc ::spectrum::bins {record length} {
    if {[llength $record] != $length || $length < 2 || ($length & ($length - 1)) != 0} {
        error "record holds [llength $record] samples, expected a power of two $length"
    }
    set re {}
    set im {}
    foreach value $record {
        if {![string is double -strict $value]} {
            error "record value is not numeric: $value"
        }
        if {[catch {expr {double($value)}} value] || abs($value) > 1e300} {
            error "record value is not finite: $value"
        }
        lappend re $value
        lappend im 0.0
    }

    lassign [fft $re $im] re im

    set half [expr {$length / 2}]
    set power [dict create]
    for {set k 1} {$k <= $half} {incr k} {
        set p [expr {[lindex $re $k] ** 2 + [lindex $im $k] ** 2}]
        if {$k < $half} {
            set p [expr {2.0 * $p}]
        }
        dict set power $k [expr {$p / double($length) ** 2}]
    }

    return $power
}

# Returns a dict with fund_bin, fund_db (power of the tone in dB of the record's
# units), spur_bin, spur_dbc, sfdr_db and sndr_db. The record must hold exactly
# length samples, length a power of two, with the tone on tone_bin.
proc ::spectrum::analyse {record length tone_bin} {
    if {![string is integer -strict $length] || $length < 8 || ($length & ($length - 1)) != 0} {
        error "coherent length must be a power of two of at least 8, got $length"
    }
    set count [llength $record]
    if {$count == 0} {
        error "record is empty"
    }
    if {$count != $length} {
        error "record holds $count samples, the coherent length is $length"
    }
    if {![string is integer -strict $tone_bin] || $tone_bin < 1 || $tone_bin >= $length / 2} {
        error "tone bin $tone_bin is outside 1 to [expr {$length / 2 - 1}]"
    }

    set power [bins $record $length]

    set peak_bin 1
    dict for {k p} $power {
        if {$p > [dict get $power $peak_bin]} {
            set peak_bin $k
        }
    }
    if {$peak_bin != $tone_bin} {
        error "largest bin is $peak_bin, not the tone bin $tone_bin"
    }

    set tone [dict get $power $tone_bin]
    set rest 0.0
    set spur_bin 0
    set spur 0.0
    dict for {k p} $power {
        if {$k == $tone_bin} {
            continue
        }
        set rest [expr {$rest + $p}]
        if {$p > $spur} {
            set spur $p
            set spur_bin $k
        }
    }

    # A spur-free record is limited by the arithmetic, not reported as infinite
    set floor [expr {$tone * 1e-30}]
    set spur [expr {max($spur, $floor)}]
    set rest [expr {max($rest, $floor)}]

    return [dict create \
        fund_bin $tone_bin \
        fund_db [expr {10.0 * log10($tone)}] \
        spur_bin $spur_bin \
        spur_dbc [expr {10.0 * log10($spur / $tone)}] \
        sfdr_db [expr {10.0 * log10($tone / $spur)}] \
        sndr_db [expr {10.0 * log10($tone / $rest)}]]
}

# Level of one bin against the tone, in dBc, from a record that analyse accepts
proc ::spectrum::bin_dbc {record length tone_bin bin} {
    analyse $record $length $tone_bin
    if {![string is integer -strict $bin] || $bin < 1 || $bin > $length / 2 || $bin == $tone_bin} {
        error "bin $bin is not a spur bin from 1 to [expr {$length / 2}]"
    }
    set power [bins $record $length]
    set tone [dict get $power $tone_bin]
    return [expr {10.0 * log10(max([dict get $power $bin], $tone * 1e-30) / $tone)}]
}
