package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] .. benches stress.tcl]

# Writes a binary raw file like ngspice's: names, then points of doubles
proc write_raw {path names points} {
    set header "Title: stress test\nDate: today\nPlotname: Transient Analysis\nFlags: real\n"
    append header "No. Variables: [llength $names]\nNo. Points: [llength $points]\nVariables:\n"
    set index 0
    foreach name $names {
        append header "\t$index\t$name\tvoltage\n"
        incr index
    }
    append header "Binary:\n"
    set channel [open $path wb]
    puts -nonewline $channel $header
    foreach point $points {
        puts -nonewline $channel [binary format q* $point]
    }
    close $channel
}

set netlist [makeFile {
.subckt leaf in out vdd vss
* a comment line
XM1 out in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ; inline comment
+ ad=0.29
XC1 out vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends
.subckt top a y vdd vss
Xinner a mid vdd vss leaf
XMP y mid vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
.ends
} netlist.spice]

# NETLIST
test devices-flatten {MOS devices of a hierarchy with flat net names} -body {
    stress::devices [stress::read_subckts [list $netlist]] xdut top {inp outp vdd 0}
} -result {{xdut.xinner.xm1 xdut.mid inp 0 0} {xdut.xmp outp xdut.mid vdd vdd}}

test devices-ports {an instance with the wrong port count} -body {
    stress::devices [stress::read_subckts [list $netlist]] xdut top {inp outp vdd}
} -returnCodes error -match glob -result {*has 4 ports, the instance gives 3*}

test devices-missing {an instance of an unknown subcircuit} -body {
    stress::devices [stress::read_subckts [list $netlist]] xdut nosuch {a}
} -returnCodes error -match glob -result {*no subcircuit nosuch*}

# WORST PAIRS
# Drain 0.2, 2.1, 0.5 V and gate 1.0, 0.3, 0 V, source and body on ground: the worst
# pair is drain to source, 2.1 V, at the second point.
set one {xdut.m1 n1 n2 0 0}
set waves [dict create n1 {0.2 2.1 0.5} n2 {1.0 0.3 0.0} n3 {0.9 1.0 1.1} n4 {0.0 0.0 0.0}]

test worst-known {worst pair, its volts and the highest terminal} -body {
    stress::per_device [list $one] $waves
} -result {{xdut.m1 ds 2.1 2.1}}

test worst-between-terminals {a pair with no ground terminal} -body {
    lindex [stress::per_device [list {xdut.m2 n3 n1 n4 n4}] $waves] 0 2
} -result 2.1

test worst-order-ab {the larger device first in the list} -body {
    set small {xdut.m3 n3 n4 n4 n4}
    lindex [stress::per_device [list $one $small] $waves] 0 0
} -result xdut.m1

test worst-order-ba {the larger device last in the list} -body {
    set small {xdut.m3 n3 n4 n4 n4}
    lindex [stress::per_device [list $small $one] $waves] 0 0
} -result xdut.m1

test worst-unsaved {a terminal whose net was not saved} -body {
    stress::per_device [list {xdut.m4 n1 nowhere 0 0}] $waves
} -returnCodes error -match glob -result {*net nowhere was not saved*}

test worst-empty {no device at all} -body {
    stress::per_device {} $waves
} -returnCodes error -match glob -result {*no device*}

# WORST OF EACH BLOCK
set ranked_blocks {{xdut.xamp.xm1 ds 2.05 2.05} {xdut.xcore.x3 gs 2.01 2.01} {xdut.xamp.xm2 dg 1.9 1.9}}

test block-known {one entry a block, the worst of each} -body {
    stress::per_block $ranked_blocks
} -result {xdut.xamp {xdut.xamp.xm1 ds 2.05 2.05} xdut.xcore {xdut.xcore.x3 gs 2.01 2.01}}

test block-order {the same worst entries when the list comes in reverse} -body {
    dict get [stress::per_block [lreverse $ranked_blocks]] xdut.xamp
} -result {xdut.xamp.xm1 ds 2.05 2.05}

# RAW FILES
test raw-known {columns by name, unwanted ones left out} -setup {
    set path [file join [temporaryDirectory] known.raw]
    write_raw $path {time v(xdut.a) v(b)} {{0.0 1.5 -0.25} {1e-9 1.75 0.5}}
} -body {
    stress::read_raw $path {xdut.a}
} -cleanup {
    file delete $path
} -result {time {0.0 1e-9} xdut.a {1.5 1.75}}

test raw-truncated {a raw file cut short} -setup {
    set path [file join [temporaryDirectory] short.raw]
    write_raw $path {time v(a)} {{0.0 1.0} {1e-9}}
} -body {
    stress::read_raw $path
} -cleanup {
    file delete $path
} -returnCodes error -match glob -result {*holds 24 bytes, expected 32*}

test raw-text {a file with no raw header} -setup {
    set path [makeFile "time 0 1\n" text.raw]
} -body {
    stress::read_raw $path
} -cleanup {
    removeFile text.raw
} -returnCodes error -match glob -result {*no binary raw header*}

cleanupTests
