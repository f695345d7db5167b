# Integrated .noise totals split by block, and the sampled kT/C they should add up to

source [file join [file dirname [info script]] text.tcl]

namespace eval ::noise_budget {
    variable boltzmann 1.380649e-23
    variable mos_parts {1overf id igb igd igs rbdb rbpb rbpd rbps rbsb rd rg rs}
}

# Reads "name = value" lines as ngspice prints them; any other non-blank line is an error
proc ::noise_budget::read_values {path} {
    set text [read_text $path]

    set values [dict create]
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp {^\s*(\S+)\s*=\s*(\S+)\s*$} $line -> name value]} {
            error "$path line $line_number is not a name and a value: $line"
        }
        if {![string is double -strict $value] || [catch {expr {double($value)}}]} {
            error "$path line $line_number has no number: $line"
        }
        dict set values $name $value
    }
    if {[dict size $values] == 0} {
        error "$path holds no values"
    }
    return $values
}

# Block of a device from its instance path
proc ::noise_budget::block_of {device} {
    foreach {pattern block} {
        *xamp.*  ota
        *xcore.* input_switch
        *xflip.* flip_switch
        *xcm.*   reference
        *xtrim.* trim
        rsp           source
        rsn           source
    } {
        if {[string match $pattern $device]} {
            return $block
        }
    }
    return bench
}

# Splits the onoise_total entries of one noise2 plot into the total, the power of
# each block and the flicker power. Powers in V^2.
proc ::noise_budget::split_plot {values} {
    variable mos_parts

    if {![dict exists $values onoise_total]} {
        error "no onoise_total"
    }
    set total [expr {[dict get $values onoise_total] ** 2}]
    set blocks [dict create]
    set flicker 0.0
    set device_sum 0.0

    dict for {name value} $values {
        if {![string match onoise_total?* $name]} {
            continue
        }
        set rest [string range $name [string length onoise_total] end]
        set power [expr {double($value) ** 2}]

        if {[string index $rest 0] eq "."} {
            set part [lindex [split $rest .] end]
            if {$part in $mos_parts} {
                if {$part eq "1overf"} {
                    set flicker [expr {$flicker + $power}]
                }
                continue
            }
            set device [string range $rest 3 end]
        } elseif {[string index $rest 0] eq "_"} {
            if {[regexp {_(thermal|1overf)$} $rest -> part]} {
                if {$part eq "1overf"} {
                    set flicker [expr {$flicker + $power}]
                }
                continue
            }
            set device [string range $rest 1 end]
        } else {
            error "unknown noise entry $name"
        }

        set block [block_of $device]
        if {![dict exists $blocks $block]} {
            dict set blocks $block 0.0
        }
        dict set blocks $block [expr {[dict get $blocks $block] + $power}]
        set device_sum [expr {$device_sum + $power}]
    }

    if {$total <= 0 || abs($device_sum - $total) > 0.02 * $total} {
        error [format "device noise adds up to %.4g V^2, the total is %.4g V^2" $device_sum $total]
    }
    return [dict create total $total blocks $blocks flicker $flicker]
}

# Combines the hold and track plots; beta, cs and temp_c give the expected sampled
# noise 2kT/(beta Cs). Results in uV and percent of the total power.
#
# The sampled noise is 2kT/(beta Cs) whatever the resistances, but .noise can read
# less where the device models give a triode channel less than 4kT gds. The larger of
# the two is taken, and a shortfall is spread over the track contributions in
# proportion, so that the shares still add up.
proc ::noise_budget::budget {hold track beta cs temp_c} {
    variable boltzmann

    set hold [split_plot $hold]
    set track [split_plot $track]

    set expected [expr {2.0 * $boltzmann * ($temp_c + 273.15) / ($beta * $cs)}]
    set track_read [dict get $track total]
    set track_power [expr {max($track_read, $expected)}]
    set scale [expr {$track_power / $track_read}]
    set total [expr {[dict get $hold total] + $track_power}]

    set share [dict create]
    foreach part [list $hold $track] weight [list 1.0 $scale] {
        dict for {block power} [dict get $part blocks] {
            if {![dict exists $share $block]} {
                dict set share $block 0.0
            }
            dict set share $block [expr {[dict get $share $block] + 100.0 * $weight * $power / $total}]
        }
    }
    foreach block {ota input_switch flip_switch reference trim source bench} {
        if {![dict exists $share $block]} {
            dict set share $block 0.0
        }
    }

    set flicker [expr {[dict get $hold flicker] + $scale * [dict get $track flicker]}]
    return [dict create \
        noise_uv [expr {sqrt($total) * 1e6}] \
        hold_uv [expr {sqrt([dict get $hold total]) * 1e6}] \
        track_uv [expr {sqrt($track_read) * 1e6}] \
        sampled_uv [expr {sqrt($track_power) * 1e6}] \
        ktc_expected_uv [expr {sqrt($expected) * 1e6}] \
        ktc_ratio [expr {sqrt($track_read / $expected)}] \
        switch_share_pct [expr {[dict get $share input_switch] + [dict get $share flip_switch]}] \
        ota_share_pct [dict get $share ota] \
        source_share_pct [dict get $share source] \
        reference_share_pct [dict get $share reference] \
        flicker_share_pct [expr {100.0 * $flicker / $total}]]
}

# Budget of one run of the noise deck in folder, with the checks that every reader
# of it needs. Returns the budget with the run's x, beta, cs, cs_drawn, gm1 and nf added.
proc ::noise_budget::from_run {folder temp_c} {
    # ngspice names each fact with the plot that holds it (const.beta)
    set facts [dict create]
    dict for {name value} [read_values [file join $folder noise_facts.txt]] {
        dict set facts [lindex [split $name .] end] $value
    }
    foreach name {beta cs cs_drawn ron_s3 gm1 gm_folding gm_sink x op_failures} {
        if {![dict exists $facts $name]} {
            error "noise_facts.txt has no $name"
        }
    }
    if {[dict get $facts op_failures] != 0} {
        error "the operating point checks failed, see the run's log"
    }

    # kT/C from the drawn MIM units, without the metal 4 coupling of an extracted core
    set result [budget [read_values [file join $folder noise_hold.txt]] \
        [read_values [file join $folder noise_track.txt]] \
        [dict get $facts beta] [dict get $facts cs_drawn] $temp_c]

    # The sampled noise must be the full kT/C, or the bench is missing a source of it.
    set ratio [dict get $result ktc_ratio]
    if {$ratio < 0.85 || $ratio > 1.15} {
        error [format "track noise is %.3f of the expected kT/C" $ratio]
    }
    foreach name {x beta cs cs_drawn} {
        dict set result $name [dict get $facts $name]
    }

    # The OTA's noise factor as ECE1371 Lecture 10 defines it, cascodes left out
    dict set result gm1_ms [expr {[dict get $facts gm1] * 1e3}]
    dict set result nf [expr {1 + ([dict get $facts gm_folding] + [dict get $facts gm_sink]) / [dict get $facts gm1]}]
    return $result
}
