source [file join [file dirname [info script]] stress.tcl]

set work $env(SIGNOFF_DIR)

# EVERY DEVICE OF THE WHOLE CIRCUIT
# Each gate cell of the multiplexer is a block of its own, so the deselected,
# leaving and entering cells are all listed.
set blocks {xdut.xmux xdut.xsh.xcore xdut.xsh.xflip xdut.xsh.xamp xdut.xsh.xcm xdut.xsh.xtrim}
foreach side {p n} {
    for {set k 0} {$k < 8} {incr k} {
        lappend blocks xdut.xmux.xch$side$k
    }
}
stress::report [file join $work stress.raw] \
    [list [file join $work cells.spice] circuits/mux_sample_hold.spice circuits/sample_hold.spice] \
    benches/mux_fixture.sp xdut $blocks $env(SIGNOFF_VDD) 3
