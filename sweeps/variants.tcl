source [file join [file dirname [info script]] .. benches text.tcl]

# Each edit must match exactly as often as expected, so that a changed product file
# stops the sweep instead of quietly sweeping the product.
proc edit {text pattern replacement expected what} {
    set count [regsub -all -line -- $pattern $text $replacement text]
    if {$count != $expected} {
        error "$what: expected $expected matches of {$pattern}, found $count"
    }
    return $text
}

proc number {value} {
    return [format %.6g $value]
}

# BASELINE
proc baseline {folder} {
    set top [read_text circuits/sample_hold.spice]
    set top [edit $top {^\.subckt sample_hold } {.subckt sample_hold_tg } 1 circuits/sample_hold.spice]
    set top [edit $top {^(Xcore .*) sampler_core$} {\1 tg_sampler_core} 1 circuits/sample_hold.spice]
    write_text [file join $folder sample_hold_tg.spice] $top

    set fixture [read_text benches/fixture.inc]
    set fixture [edit $fixture {^(Xdut .*) sample_hold$} {\1 sample_hold_tg} 1 benches/fixture.inc]
    set fixture [edit $fixture {^\.include bias\.inc$} ".include [file normalize benches/bias.inc]" 1 benches/fixture.inc]
    write_text [file join $folder fixture_tg.inc] $fixture

    set deck [read_text benches/sfdr.sp]
    set deck [edit $deck {\A(sfdr:.*)$} {\1, transmission-gate baseline} 1 benches/sfdr.sp]
    set deck [edit $deck {^\.include circuits/sample_hold\.spice$} ".include [file join $folder sample_hold_tg.spice]" 1 benches/sfdr.sp]
    set deck [edit $deck {^\.include benches/fixture\.inc$} ".include [file join $folder fixture_tg.inc]" 1 benches/sfdr.sp]
    write_text [file join $folder sfdr_tg.sp] $deck

    # The baseline's sampled common mode follows the tone and moves vcmi by more
    # than the record start allows at low supply. This deck lets vcmi move 500 uV.
    set deck [edit $deck {\A(sfdr:.*)$} {\1, vcmi allowed 500 uV} 1 benches/sfdr.sp]
    set deck [edit $deck {vcmi_drift < 50u } {vcmi_drift < 500u } 1 benches/sfdr.sp]
    set deck [edit $deck {\(vcmi and vcmo within 50 uV} {(vcmi within 500 uV, vcmo within 50 uV} 1 benches/sfdr.sp]
    write_text [file join $folder sfdr_tg_vcmi.sp] $deck
}

# TONE
# The bin comes in as a deck parameter, so one deck serves every bin of a sweep.
proc tone {folder} {
    set deck [read_text benches/sfdr.sp]
    set deck [edit $deck {\A(sfdr:.*)$} {\1, tone on a swept bin} 1 benches/sfdr.sp]
    set deck [edit $deck {^\* Bin 31 of 64 } {* Bin tone_bin of 64 } 1 benches/sfdr.sp]
    set deck [edit $deck { 484\.375k } { {tone_bin*15625} } 2 benches/sfdr.sp]
    write_text [file join $folder sfdr_tone.sp] $deck
}

# S3 WIDTH
# The pfets keep their ratio to the nfets. Drain and source areas scale with the
# width and perimeters grow by twice the added width, as in the product file.
proc flip {width folder} {
    if {![string is double -strict $width] || $width < 0.42} {
        error "S3 width must be a number of at least 0.42 um, got $width"
    }
    set text [read_text circuits/flip_switches.spice]

    set product {}
    foreach device {XMs3pN XMs3pP} {
        if {![regexp -line "^$device \[^\\n\]* w=(\\S+) " $text -> device_width]} {
            error "circuits/flip_switches.spice has no $device with a width"
        }
        lappend product $device_width
    }
    lassign $product nfet_width pfet_width
    set scale [expr {double($width) / $nfet_width}]

    set lines {}
    set changed 0
    foreach line [split $text \n] {
        if {[regexp {^(XMs3[pn][NP]) (\S+ \S+ \S+ \S+ \S+) (.*?) \$ } $line -> device nodes settings]} {
            set new_settings {}
            set old_width [dict get [regexp -all -inline {\S+} [string map {= " "} $settings]] w]
            set new_width [expr {$old_width * $scale}]
            foreach setting [split $settings] {
                lassign [split $setting =] key value
                switch -- $key {
                    w { set value [number $new_width] }
                    ad - as { set value [number [expr {$value * $scale}]] }
                    pd - ps { set value [number [expr {$value + 2.0 * ($new_width - $old_width)}]] }
                }
                lappend new_settings "$key=$value"
            }
            set line "$device $nodes [join $new_settings] \$ swept width, [number $scale] of the product"
            incr changed
        }
        lappend lines $line
    }
    if {$changed != 4} {
        error "circuits/flip_switches.spice: expected 4 S3 devices, found $changed"
    }
    write_text [file join $folder flip_switches_s3_$width.spice] [join $lines \n]
}

# HOST LOAD
# The host's sampling capacitor of each side comes in as the side of one MIM square,
# host_side in um, so one deck of each bench serves every load of a sweep.
proc load {folder} {
    set host {^(XCL[pn] out[pn] 0 sky130_fd_pr__cap_mim_m3_1) w=31\.47 l=31\.47$}
    set sized {\1 w={host_side} l={host_side}}

    set leaves [read_text benches/leaves.inc]
    set leaves [edit $leaves $host $sized 2 benches/leaves.inc]
    foreach name {bias trim_centre} {
        set leaves [edit $leaves "^\\.include $name\\.inc\$" ".include [file normalize benches/$name.inc]" 1 benches/leaves.inc]
    }
    write_text [file join $folder leaves_load.inc] $leaves

    set fixture [read_text benches/fixture.inc]
    set fixture [edit $fixture $host $sized 2 benches/fixture.inc]
    set fixture [edit $fixture {^\.include bias\.inc$} ".include [file normalize benches/bias.inc]" 1 benches/fixture.inc]
    write_text [file join $folder fixture_load.inc] $fixture

    set deck [read_text benches/stability.sp]
    set deck [edit $deck {\A(stability:.*)$} {\1, host load swept} 1 benches/stability.sp]
    set deck [edit $deck {^\.include benches/leaves\.inc$} ".include [file join $folder leaves_load.inc]" 1 benches/stability.sp]
    write_text [file join $folder stability_load.sp] $deck

    set deck [read_text benches/settle.sp]
    set deck [edit $deck {\A(settle:.*)$} {\1, host load swept} 1 benches/settle.sp]
    set deck [edit $deck {^\.include benches/fixture\.inc$} ".include [file join $folder fixture_load.inc]" 1 benches/settle.sp]
    write_text [file join $folder settle_load.sp] $deck
}

lassign $argv command
switch -- $command {
    baseline {
        if {[llength $argv] != 2} { error "usage: variants.tcl baseline FOLDER" }
        baseline [lindex $argv 1]
    }
    tone {
        if {[llength $argv] != 2} { error "usage: variants.tcl tone FOLDER" }
        tone [lindex $argv 1]
    }
    flip {
        if {[llength $argv] != 3} { error "usage: variants.tcl flip WIDTH FOLDER" }
        flip [lindex $argv 1] [lindex $argv 2]
    }
    load {
        if {[llength $argv] != 2} { error "usage: variants.tcl load FOLDER" }
        load [file normalize [lindex $argv 1]]
    }
    default {
        error "usage: variants.tcl baseline|tone|flip|load ..."
    }
}
