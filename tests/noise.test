package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] .. benches noise_budget.tcl]

proc near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance * abs($expected)}]
}

# Hold: OTA input device 30 uV (10 uV of it flicker) and S3 40 uV, 50 uV in all
set hold [dict create \
    onoise_total 5.0e-05 \
    onoise_total.m.xdut.xamp.xminp.msky130_fd_pr__nfet_01v8_lvt 3.0e-05 \
    onoise_total.m.xdut.xamp.xminp.msky130_fd_pr__nfet_01v8_lvt.1overf 1.0e-05 \
    onoise_total.m.xdut.xamp.xminp.msky130_fd_pr__nfet_01v8_lvt.id 2.828e-05 \
    onoise_total.m.xdut.xflip.xms3pn.msky130_fd_pr__nfet_01v8_lvt 4.0e-05 \
    onoise_total.m.xdut.xflip.xms3pn.msky130_fd_pr__nfet_01v8_lvt.id 4.0e-05]

# Track: the full 2kT/(beta Cs) at 85 C, beta 0.9 and 3 pF, split 64/36 between
# the source resistor and the input switch
set ktc [expr {sqrt(2 * 1.380649e-23 * 358.15 / (0.9 * 3e-12))}]
set track [dict create \
    onoise_total $ktc \
    onoise_total_rsp [expr {0.8 * $ktc}] \
    onoise_total_rsp_thermal [expr {0.8 * $ktc}] \
    onoise_total_rsp_1overf 0 \
    onoise_total.m.xdut.xcore.xswp.xmmain.msky130_fd_pr__nfet_01v8_lvt [expr {0.6 * $ktc}]]

# KNOWN BUDGET
test budget-total {hold and track add in power} -body {
    set result [noise_budget::budget $hold $track 0.9 3e-12 85]
    near [dict get $result noise_uv] [expr {sqrt(5e-5 ** 2 + $ktc ** 2) * 1e6}] 1e-9
} -result 1

test budget-ktc {track noise equal to 2kT/(beta Cs) gives a ratio of 1} -body {
    set result [noise_budget::budget $hold $track 0.9 3e-12 85]
    list [near [dict get $result ktc_ratio] 1.0 1e-9] \
        [near [dict get $result ktc_expected_uv] [expr {$ktc * 1e6}] 1e-9]
} -result {1 1}

test budget-ktc-half {half the sampled power reads as a ratio of 0.707} -body {
    set halved $track
    dict set halved onoise_total [expr {$ktc / sqrt(2)}]
    dict set halved onoise_total_rsp 0
    dict set halved onoise_total.m.xdut.xcore.xswp.xmmain.msky130_fd_pr__nfet_01v8_lvt [expr {$ktc / sqrt(2)}]
    set result [noise_budget::budget $hold $halved 0.9 3e-12 85]
    list [near [dict get $result ktc_ratio] [expr {1 / sqrt(2)}] 1e-9] \
        [near [dict get $result sampled_uv] [expr {$ktc * 1e6}] 1e-9] \
        [near [dict get $result noise_uv] [expr {sqrt(5e-5 ** 2 + $ktc ** 2) * 1e6}] 1e-9] \
        [near [dict get $result switch_share_pct] [expr {100 * (16e-10 + $ktc ** 2) / (25e-10 + $ktc ** 2)}] 1e-9]
} -result {1 1 1 1}

test budget-ktc-above {a sampled noise above kT/C is taken as read} -body {
    set doubled $track
    foreach key [dict keys $doubled onoise_total*] {
        dict set doubled $key [expr {[dict get $doubled $key] * sqrt(2)}]
    }
    set result [noise_budget::budget $hold $doubled 0.9 3e-12 85]
    list [near [dict get $result ktc_ratio] [expr {sqrt(2)}] 1e-9] \
        [near [dict get $result sampled_uv] [expr {$ktc * sqrt(2) * 1e6}] 1e-9]
} -result {1 1}

test budget-shares {shares of the total power by block} -body {
    set result [noise_budget::budget $hold $track 0.9 3e-12 85]
    set total [expr {5e-5 ** 2 + $ktc ** 2}]
    list \
        [near [dict get $result ota_share_pct] [expr {100 * 9e-10 / $total}] 1e-9] \
        [near [dict get $result switch_share_pct] [expr {100 * (16e-10 + 0.36 * $ktc ** 2) / $total}] 1e-9] \
        [near [dict get $result source_share_pct] [expr {100 * 0.64 * $ktc ** 2 / $total}] 1e-9] \
        [near [dict get $result flicker_share_pct] [expr {100 * 1e-10 / $total}] 1e-9]
} -result {1 1 1 1}

test budget-blocks {paths map to their blocks} -body {
    list [noise_budget::block_of xdut.xamp.xmtail.msky130_fd_pr__nfet_01v8] \
        [noise_budget::block_of xdut.xcm.xr1.rbody] \
        [noise_budget::block_of rsn] \
        [noise_budget::block_of rtrk]
} -result {ota reference source bench}

test budget-same-block {two devices of one block add in power} -body {
    set pair [dict create \
        onoise_total 5.0e-05 \
        onoise_total.m.xdut.xamp.xmfp.msky130_fd_pr__pfet_01v8 3.0e-05 \
        onoise_total.m.xdut.xamp.xminp.msky130_fd_pr__nfet_01v8_lvt 4.0e-05]
    set result [noise_budget::split_plot $pair]
    near [dict get $result blocks ota] 25e-10 1e-9
} -result 1

# GARBLED INPUTS
test garbled-no-total {a plot without its total} -body {
    noise_budget::split_plot [dict remove $hold onoise_total]
} -returnCodes error -match glob -result {*no onoise_total*}

test garbled-sum {device entries that do not add up to the total} -body {
    noise_budget::split_plot [dict replace $hold onoise_total 7e-5]
} -returnCodes error -match glob -result {*adds up to*}

test garbled-entry {an entry of no known form} -body {
    noise_budget::split_plot [dict replace $hold onoise_totalXYZ 1e-6]
} -returnCodes error -match glob -result {*unknown noise entry*}

test garbled-file-text {a line with no number} -setup {
    set path [makeFile "onoise_total = 5e-5\nonoise_total_rsp = garbage\n" garbled.txt]
} -body {
    noise_budget::read_values $path
} -cleanup {
    removeFile garbled.txt
} -returnCodes error -match glob -result {*line 2 has no number*}

test garbled-file-empty {an empty file} -setup {
    set path [makeFile "" empty.txt]
} -body {
    noise_budget::read_values $path
} -cleanup {
    removeFile empty.txt
} -returnCodes error -match glob -result {*holds no values*}

test read-file {ngspice print layout} -setup {
    set path [makeFile "onoise_total = 5.0000000000e-05\n\nbeta = 8.8e-01\n" values.txt]
} -body {
    noise_budget::read_values $path
} -cleanup {
    removeFile values.txt
} -result {onoise_total 5.0000000000e-05 beta 8.8e-01}

# DRAWN CS OF THE NOISE DECK
# The MIM units that the deck measures for kT/C must be those of one Cs in sampler_core.
proc mim_units {path pattern} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set units {}
    foreach {match w l} [regexp -all -inline -line -nocase "^$pattern\\s.*cap_mim_m3_1\\s+w=(\\S+)\\s+l=(\\S+)" $text] {
        lappend units [list $w $l]
    }
    return [lsort $units]
}

test drawn-cs {the noise deck's drawn Cs units match one side of sampler_core} -body {
    set root [file dirname [file dirname [file normalize [info script]]]]
    set deck [mim_units [file join $root benches noise.sp] {XCdrawn\d+ drawn_top drawn_bottom}]
    set core [mim_units [file join $root circuits sampler_core.spice] {XCsp\d+ sump botp}]
    list [llength $core] [expr {$deck eq $core}]
} -result {2 1}

cleanupTests
