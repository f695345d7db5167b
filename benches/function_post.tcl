source [file join [file dirname [info script]] stress.tcl]

set work $env(SIGNOFF_DIR)

# EVERY DEVICE OF THE WHOLE CIRCUIT
stress::report [file join $work stress.raw] \
    [list [file join $work cells.spice] circuits/sample_hold.spice \
        circuits/bootstrap_driver.spice circuits/bootstrap_gate.spice] \
    benches/fixture.inc xdut {xdut.xcore xdut.xflip xdut.xamp xdut.xcm xdut.xtrim} $env(SIGNOFF_VDD)
