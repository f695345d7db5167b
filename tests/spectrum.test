package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] .. benches spectrum.tcl]

# Tone plus listed spurs, each {bin amplitude phase}
proc synth {length tone_bin amplitude spurs} {
    set pi [expr {acos(-1.0)}]
    set record {}
    for {set n 0} {$n < $length} {incr n} {
        set value [expr {0.05 + $amplitude * sin(2 * $pi * $tone_bin * $n / $length + 0.3)}]
        foreach spur $spurs {
            lassign $spur bin level phase
            set value [expr {$value + $level * sin(2 * $pi * $bin * $n / $length + $phase)}]
        }
        lappend record $value
    }
    return $record
}

proc dbc {amplitude db} {
    return [expr {$amplitude * 10 ** ($db / 20.0)}]
}

proc near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance}]
}

# KNOWN TONE
test tone-power {tone power is A^2/2 of the record} -body {
    set result [spectrum::analyse [synth 64 31 0.7 {}] 64 31]
    near [dict get $result fund_db] [expr {10 * log10(0.7 ** 2 / 2)}] 1e-9
} -result 1

test tone-third-harmonic {HD3 of bin 31 folds to bin 29 at its level} -body {
    set result [spectrum::analyse [synth 64 31 0.7 [list [list 29 [dbc 0.7 -70] 1.1]]] 64 31]
    list [dict get $result spur_bin] [near [dict get $result sfdr_db] 70.0 1e-6] \
        [near [dict get $result sndr_db] 70.0 1e-6]
} -result {29 1 1}

test tone-sndr-sum {SNDR sums the power of every spur} -body {
    set spurs [list [list 2 [dbc 0.7 -70] 0.2] [list 29 [dbc 0.7 -76] 2.0]]
    set result [spectrum::analyse [synth 64 31 0.7 $spurs] 64 31]
    set expected [expr {-10 * log10(10 ** -7.0 + 10 ** -7.6)}]
    list [near [dict get $result sndr_db] $expected 1e-6] [near [dict get $result sfdr_db] 70.0 1e-6]
} -result {1 1}

test tone-nyquist {a spur at fs/2 is counted once} -body {
    set length 64
    set record [synth $length 31 0.7 {}]
    set level [dbc 0.7 -70]
    set shifted {}
    set n 0
    foreach value $record {
        lappend shifted [expr {$value + $level * (($n % 2) ? -1 : 1)}]
        incr n
    }
    set result [spectrum::analyse $shifted $length 31]
    list [dict get $result spur_bin] [near [dict get $result sfdr_db] [expr {70 - 10 * log10(2)}] 1e-6]
} -result {32 1}

test tone-long-record {the model's 4096-point record} -body {
    set result [spectrum::analyse [synth 4096 1953 0.7 [list [list 237 [dbc 0.7 -80] 0.7]]] 4096 1953]
    list [dict get $result spur_bin] [near [dict get $result sfdr_db] 80.0 1e-6]
} -result {237 1}

# WORST SPUR IN BOTH ORDERS
test worst-low-first {larger spur on the lower bin} -body {
    set spurs [list [list 5 [dbc 0.7 -70] 0.4] [list 20 [dbc 0.7 -80] 0.9]]
    set result [spectrum::analyse [synth 64 31 0.7 $spurs] 64 31]
    list [dict get $result spur_bin] [near [dict get $result sfdr_db] 70.0 1e-6]
} -result {5 1}

test worst-high-first {larger spur on the higher bin} -body {
    set spurs [list [list 5 [dbc 0.7 -80] 0.4] [list 20 [dbc 0.7 -70] 0.9]]
    set result [spectrum::analyse [synth 64 31 0.7 $spurs] 64 31]
    list [dict get $result spur_bin] [near [dict get $result sfdr_db] 70.0 1e-6]
} -result {20 1}

# GARBLED RECORDS
test garbled-empty {empty record} -body {
    spectrum::analyse {} 64 31
} -returnCodes error -match glob -result {*empty*}

test garbled-short {one sample short} -body {
    spectrum::analyse [lrange [synth 64 31 0.7 {}] 0 end-1] 64 31
} -returnCodes error -match glob -result {*63 samples*}

test garbled-long {one sample long} -body {
    spectrum::analyse [concat [synth 64 31 0.7 {}] 0.1] 64 31
} -returnCodes error -match glob -result {*65 samples*}

test garbled-text {a word in the record} -body {
    spectrum::analyse [lreplace [synth 64 31 0.7 {}] 10 10 garbage] 64 31
} -returnCodes error -match glob -result {*not numeric*}

test garbled-nan {NaN in the record} -body {
    spectrum::analyse [lreplace [synth 64 31 0.7 {}] 10 10 NaN] 64 31
} -returnCodes error -match glob -result {*not*}

test garbled-inf {Inf in the record} -body {
    spectrum::analyse [lreplace [synth 64 31 0.7 {}] 10 10 Inf] 64 31
} -returnCodes error -match glob -result {*not finite*}

test garbled-length {length that is no power of two} -body {
    spectrum::analyse [synth 60 29 0.7 {}] 60 29
} -returnCodes error -match glob -result {*power of two*}

test garbled-tone {tone missing from its bin} -body {
    spectrum::analyse [synth 64 17 0.7 {}] 64 31
} -returnCodes error -match glob -result {*largest bin is 17*}

test garbled-file {three fields on one line} -setup {
    set path [makeFile " 0.0e+00 0.1\n 1.0e+00 0.2 0.3\n" garbled.txt]
} -body {
    spectrum::read_record $path
} -cleanup {
    removeFile garbled.txt
} -returnCodes error -match glob -result {*line 2*}

test garbled-index {a sample missing from the file} -setup {
    set path [makeFile " 0.0e+00 0.1\n 2.0e+00 0.2\n" gap.txt]
} -body {
    spectrum::read_record $path
} -cleanup {
    removeFile gap.txt
} -returnCodes error -match glob -result {*expected 1*}

test read-file {wrdata layout, blank lines skipped} -setup {
    set path [makeFile " 0.0000000000e+00 -3.0e-03 \n\n 1.0000000000e+00  9.7e-02 \n" record.txt]
} -body {
    spectrum::read_record $path
} -cleanup {
    removeFile record.txt
} -result {-3.0e-03 9.7e-02}

# BIN POWERS
test bins-tone-and-spur {tone and a -40 dBc spur at their bins, the rest empty} -body {
    set power [spectrum::bins [synth 64 5 0.7 [list [list 11 [dbc 0.7 -40] 0.2]]] 64]
    list [dict size $power] [near [dict get $power 5] [expr {0.7 ** 2 / 2}] 1e-12] \
        [near [dict get $power 11] [expr {(0.007) ** 2 / 2}] 1e-12] [expr {[dict get $power 12] < 1e-20}]
} -result {32 1 1 1}

test bins-nyquist-once {a tone on the Nyquist bin is counted once} -body {
    set record {}
    for {set n 0} {$n < 8} {incr n} {
        lappend record [expr {$n % 2 ? -0.5 : 0.5}]
    }
    near [dict get [spectrum::bins $record 8] 4] 0.25 1e-12
} -result 1

test bins-short-record {a record shorter than its length fails} -body {
    spectrum::bins [lrange [synth 64 5 0.7 {}] 0 62] 64
} -returnCodes error -match glob -result {*holds 63 samples*}

# SPUR LEVELS IN DBC
test spur-dbc {the largest spur reads at its level below the tone} -body {
    set spurs [list [list 29 [dbc 0.7 -96] 0.5] [list 3 [dbc 0.7 -110] 1.7]]
    set result [spectrum::analyse [synth 64 31 0.7 $spurs] 64 31]
    list [dict get $result spur_bin] [near [dict get $result spur_dbc] -96.0 1e-6]
} -result {29 1}

test bin-dbc-each {each spur bin reads at its own level, the smaller one too} -body {
    set record [synth 64 31 0.7 [list [list 29 [dbc 0.7 -96] 0.5] [list 3 [dbc 0.7 -110] 1.7]]]
    list [near [spectrum::bin_dbc $record 64 31 29] -96.0 1e-6] \
        [near [spectrum::bin_dbc $record 64 31 3] -110.0 1e-6]
} -result {1 1}

test bin-dbc-empty {an empty bin reads at the floor of the arithmetic} -body {
    expr {[spectrum::bin_dbc [synth 64 31 0.7 {}] 64 31 12] < -250}
} -result 1

test bin-dbc-tone {the tone bin is no spur bin} -body {
    spectrum::bin_dbc [synth 64 31 0.7 {}] 64 31 31
} -returnCodes error -match glob -result {*not a spur bin*}

test bin-dbc-range {a bin above fs/2 fails} -body {
    spectrum::bin_dbc [synth 64 31 0.7 {}] 64 31 33
} -returnCodes error -match glob -result {*not a spur bin*}

test bin-dbc-garbled {a garbled record fails} -body {
    spectrum::bin_dbc [lreplace [synth 64 31 0.7 {}] 4 4 garbage] 64 31 29
} -returnCodes error -match glob -result {*not numeric*}

cleanupTests
