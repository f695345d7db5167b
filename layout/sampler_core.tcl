set gds_file build/layout/sampler_core.gds
file mkdir [file dirname $gds_file]
snap internal
drc off

# DRAWING PRIMITIVES
# Coordinates are in um on the 5 nm grid.
proc grid {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc setbox {x1 y1 x2 y2} {
    box [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
}

proc rect {layer x1 y1 x2 y2} {
    setbox $x1 $y1 $x2 $y2
    paint $layer
}

# Metal 1 runs vertically and metal 2 horizontally, so each via is
# stretched along its own wire.
proc via1 {x y} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    rect m2 [expr {$x - 0.18}] [expr {$y - 0.13}] [expr {$x + 0.18}] [expr {$y + 0.13}]
}

proc kit_via {kind x y size} {
    set half [expr {$size / 2.0}]
    setbox [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    sky130::${kind}_draw
}

proc pin {name layer x1 y1 x2 y2 {port 1}} {
    setbox $x1 $y1 $x2 $y2
    label $name c $layer
    if {$port} {port make}
}

proc device {model w l {extra {}}} {
    global device_cells
    set key [list $model $w $l $extra]
    if {![info exists device_cells($key)]} {
        set parameters [dict merge [sky130::${model}_defaults] [dict create w $w l $l nf 1 topc 1 botc 0] $extra]
        set device_cells($key) [magic::gencell_makecell sky130::$model {*}$parameters]
    }
    return $device_cells($key)
}

proc capacitor {w l} {
    set parameters [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] [dict create w $w l $l]]
    return [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 {*}$parameters]
}

proc place {cell x y {orientation 0}} {
    box 0 0 0 0
    return [getcell $cell $orientation child 0 0 parent [grid $x]um [grid $y]um]
}

# Half width and height of a device's guard ring, to the centre of the tap.
proc ring_size {cell} {
    set bbox [cellname list property $cell FIXED_BBOX]
    return [list [expr {[lindex $bbox 2] * 0.005}] [expr {[lindex $bbox 3] * 0.005}]]
}

# ROW OF DEVICES
# Each device is name, model, w, l, left diffusion, gate, right diffusion.
# Every group shares one guard ring, with the space before it and its tap net.
# Gate contacts face up into the gate channel and the diffusion strips face
# down into the source-drain channel. Groups inside the deep n-well island get
# no crossing column.
proc place_row {groups} {
    global bottom_pins top_pins columns ring_top group_left group_right group_top
    set bottom_pins {}
    set top_pins {}
    set columns {}
    set ring_top 0
    set group_left {}
    set group_right {}
    set group_top {}
    set pmos_groups {}
    set x 0
    foreach {gap group tap_net members} $groups {
        if {$x > 0 && $group ni {cascode body}} {lappend columns [expr {$x + $gap / 2.0}]}
        set x [expr {$x + $gap}]
        set first 1
        foreach member $members {
            lassign $member name model w l left gate right
            # Neighbours share a ring side, whose contacts come from the left device.
            set extra {glc 0}
            if {$first} {set extra {viagl 100}}
            set cell [device sky130_fd_pr__$model $w $l $extra]
            lassign [ring_size $cell] half_width half_height
            if {$first} {
                set x [expr {$x + $half_width}]
                dict set group_left $group [expr {$x - $half_width}]
                lappend bottom_pins [list $tap_net [expr {$x - $half_width}] $half_height]
            } else {
                set x [expr {$x + $half_width}]
                if {$group ni {cascode body}} {lappend columns [expr {$x - $half_width}]}
            }
            set y $half_height
            place $cell $x $y
            set offset [expr {$l / 2.0 + 0.145}]
            set foot [expr {$y - $w / 2.0 - 0.1}]
            lappend bottom_pins [list $left [expr {$x - $offset}] $foot] [list $right [expr {$x + $offset}] $foot]
            lappend top_pins [list $gate $x [expr {$y + $w / 2.0 + 0.1}]]
            set ring_top [expr {max($ring_top, 2.0 * $half_height)}]
            if {![dict exists $group_top $group] || [dict get $group_top $group] < 2.0 * $half_height} {
                dict set group_top $group [expr {2.0 * $half_height}]
            }
            set x [expr {$x + $half_width}]
            set first 0
            dict set group_right $group $x
        }
        if {[string match pfet* $model]} {lappend pmos_groups $group}
    }

    # One well over each PMOS group, so that no notch is left between devices of
    # different heights.
    foreach group $pmos_groups {
        rect nwell [expr {[dict get $group_left $group] - 0.265}] -0.265 \
            [expr {[dict get $group_right $group] + 0.265}] [expr {[dict get $group_top $group] + 0.265}]
    }
    return $x
}

# CHANNELS
# Every net has its own metal 2 track in each channel it needs, so a track
# only meets its own stubs. A net that is both a gate and a diffusion crosses
# the row in metal 1 on a shared ring side or in a gap between groups.
proc nets_of {pins} {
    set nets {}
    foreach pin $pins {
        set net [lindex $pin 0]
        if {$net ni $nets} {lappend nets $net}
    }
    return $nets
}

proc xs_of {pins net} {
    set xs {}
    foreach pin $pins {
        if {[lindex $pin 0] eq $net} {lappend xs [lindex $pin 1]}
    }
    return $xs
}

# Left-edge packing: a net takes the first track that is free over its span,
# so short stage-to-stage nets share tracks.
proc channel_tracks {pins} {
    set spans {}
    foreach net [nets_of $pins] {
        set xs [xs_of $pins $net]
        lappend spans [list $net [expr {[tcl::mathfunc::min {*}$xs] - 0.5}] [expr {[tcl::mathfunc::max {*}$xs] + 0.5}]]
    }
    set taken {}
    set tracks {}
    foreach span [lsort -real -index 1 $spans] {
        lassign $span net left right
        for {set track 0} {[dict exists $taken $track]} {incr track} {
            set free 1
            foreach used [dict get $taken $track] {
                if {[lindex $used 0] < $right && $left < [lindex $used 1]} {set free 0}
            }
            if {$free} break
        }
        dict lappend taken $track [list $left $right]
        dict set tracks $net $track
    }
    return [list $tracks [expr {[tcl::mathfunc::max {*}[dict keys $taken]] + 1}]]
}

proc choose_crossings {} {
    global bottom_pins top_pins columns crossings
    set crossings {}
    set free_columns $columns
    foreach net [nets_of $top_pins] {
        if {$net ni [nets_of $bottom_pins]} continue
        set xs [concat [xs_of $bottom_pins $net] [xs_of $top_pins $net]]
        set centre [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2.0}]
        set best {}
        foreach column $free_columns {
            if {$best eq {} || abs($column - $centre) < abs($best - $centre)} {set best $column}
        }
        if {$best eq {}} {error "no free column for $net"}
        set free_columns [lsearch -all -inline -not -exact $free_columns $best]
        dict set crossings $net $best
    }
}

proc draw_channel {side pins} {
    global track_y crossings
    foreach net [nets_of $pins] {
        set y [dict get $track_y $side $net]
        set xs [xs_of $pins $net]
        rect m2 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {$y - 0.13}] \
            [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] [expr {$y + 0.13}]
    }
    foreach pin $pins {
        lassign $pin net x foot
        set y [dict get $track_y $side $net]
        if {$foot ne {}} {
            rect m1 [expr {$x - 0.115}] [expr {min($y, $foot)}] [expr {$x + 0.115}] [expr {max($y, $foot)}]
        }
        if {$foot ne {} || ([dict exists $crossings $net] && [dict get $crossings $net] == $x)} {
            via1 $x $y
        }
    }
}

# The wide track pitch keeps the coupling between neighbouring tracks small,
# because every kick adds to the overshoot of the switch logic nodes. The
# channel below starts at bottom_start and the one above at top_start.
proc route_row {bottom_start top_start pitch} {
    global bottom_pins top_pins crossings track_y
    dict for {net column} $crossings {
        lappend bottom_pins [list $net $column {}]
        lappend top_pins [list $net $column {}]
    }
    set track_y {}
    lassign [channel_tracks $bottom_pins] bottom_tracks bottom_count
    lassign [channel_tracks $top_pins] top_tracks top_count
    dict for {net track} $bottom_tracks {
        dict set track_y bottom $net [expr {$bottom_start - $pitch * $track}]
    }
    dict for {net track} $top_tracks {
        dict set track_y top $net [expr {$top_start + $pitch * $track}]
    }
    draw_channel bottom $bottom_pins
    draw_channel top $top_pins
    dict for {net column} $crossings {
        rect m1 [expr {$column - 0.13}] [dict get $track_y bottom $net] \
            [expr {$column + 0.13}] [dict get $track_y top $net]
    }
    return [list [expr {$bottom_start - $pitch * ($bottom_count - 1)}] \
        [expr {$top_start + $pitch * ($top_count - 1)}]]
}

proc track_pin {name side x {port 1}} {
    global track_y
    set y [dict get $track_y $side $name]
    pin $name metal2 [expr {$x - 0.2}] [expr {$y - 0.13}] [expr {$x + 0.2}] [expr {$y + 0.13}] $port
}

# Ports end on the right edge of a cell, in the channel named, and the
# top cell picks them up there. Their track heights are kept for it.
proc right_ports {cell side nets cell_right} {
    global bottom_pins top_pins track_y port_y
    foreach net $nets {
        dict set port_y $cell $net [dict get $track_y $side $net]
        track_pin $net $side [expr {$cell_right - 0.2}]
    }
}

# BOOTSTRAP DRIVER
# The logic alternates NMOS and PMOS groups stage by stage, so that each stage
# output is a short net and the stages do not run side by side in the channels.
load bootstrap_driver
set driver_groups {
    0.0 n_clock1 vss {{Mi1n nfet_01v8 0.42 0.15 vss trk ckn1}}
    1.2 p_clock1 vdd {{Mi1p pfet_01v8 0.84 0.15 ckn1 trk vdd}}
    1.2 n_clock2 vss {{Mi2n nfet_01v8 1 0.15 vss ckn1 ck}}
    1.2 p_clock2 vdd {{Mi2p pfet_01v8 2 0.15 ck ckn1 vdd}}
    1.2 n_clock3 vss {{Mi3n nfet_01v8 2 0.15 vss ck ckn}}
    1.2 p_clock3 vdd {{Mi3p pfet_01v8 4 0.15 ckn ck vdd}}
    1.2 n_delay1 vss {{Md1n nfet_01v8 0.42 0.15 vss ckn dly1}}
    1.2 p_delay1 vdd {{Md1p pfet_01v8 0.84 0.15 dly1 ckn vdd}}
    1.2 n_delay2 vss {{Md2n nfet_01v8 0.42 0.15 vss dly1 dly2}}
    1.2 p_delay2 vdd {{Md2p pfet_01v8 0.84 0.15 dly2 dly1 vdd}}
    1.2 n_delay3 vss {{Md3n nfet_01v8 0.42 0.15 vss dly2 dly3}}
    1.2 p_delay3 vdd {{Md3p pfet_01v8 0.84 0.15 dly3 dly2 vdd}}
    1.2 n_delay4 vss {{Md4n nfet_01v8 0.42 0.15 vss dly3 dly4}}
    1.2 p_delay4 vdd {{Md4p pfet_01v8 0.84 0.15 dly4 dly3 vdd}}
    1.2 n_delay5 vss {{Md5n nfet_01v8 0.42 0.15 vss dly4 dly5}}
    1.2 p_delay5 vdd {{Md5p pfet_01v8 0.84 0.15 dly5 dly4 vdd}}
    1.2 n_delay6 vss {{Md6n nfet_01v8 1 0.15 vss dly5 dlyn}}
    1.2 p_delay6 vdd {{Md6p pfet_01v8 2 0.15 dlyn dly5 vdd}}
    1.2 n_select vss {
        {Msc1n nfet_01v8 0.42 0.15 vss ckn clock_replica}
        {Mc1n nfet_01v8 1 0.15 vss clock_replica vss}
        {Mk1n nfet_01v8 1 1.6 vss clock_replica vss}
        {Msd1n nfet_01v8 0.42 0.15 vss dlyn delay_replica}
    }
    1.2 p_select vdd {
        {Msc2p pfet_01v8 1.68 0.15 vdd vss clock_stack}
        {Msc1p pfet_01v8 1.68 0.15 clock_stack ckn clock_replica}
        {Msd2p pfet_01v8 1.68 0.15 vdd vss delay_stack}
        {Msd1p pfet_01v8 1.68 0.15 delay_stack dlyn delay_replica}
    }
    1.2 n_enable vss {
        {Me1n nfet_01v8 0.42 0.15 vss clock_replica discharge_replica}
        {Me2n nfet_01v8 0.42 0.15 discharge_replica delay_replica vss}
        {Mk2n nfet_01v8 1 2 vss discharge_replica vss}
    }
    1.2 p_enable vdd {
        {Me2p pfet_01v8 2 0.15 discharge_replica delay_replica enable_stack}
        {Me1p pfet_01v8 2 0.15 enable_stack clock_replica vdd}
    }
    1.2 n_boost vss {
        {Mf1n nfet_01v8 0.42 0.15 vss discharge_replica boost_replica}
        {Ml1n nfet_01v8_lvt 0.42 0.3 vss boost_replica vss}
        {Mk3n nfet_01v8 1 1.7 vss boost_replica vss}
    }
    1.2 p_boost vdd {
        {Mf1p pfet_01v8 0.42 0.3 boost_replica discharge_replica vdd}
        {Ml1p pfet_01v8 1 0.15 vdd boost_replica vdd}
    }
    1.2 n_ready1 vss {{Mr1n nfet_01v8 0.42 0.15 vss boost_replica ready1}}
    1.2 p_ready1 vdd {{Mr1p pfet_01v8 0.84 0.15 ready1 boost_replica vdd}}
    1.2 n_ready2 vss {{Mr2n nfet_01v8 0.42 0.15 vss ready1 ready2}}
    1.2 p_ready2 vdd {{Mr2p pfet_01v8 0.84 0.15 ready2 ready1 vdd}}
    1.2 n_ready3 vss {{Mr3n nfet_01v8 1 0.15 vss ready2 ready3}}
    1.2 p_ready3 vdd {{Mr3p pfet_01v8 2 0.15 ready3 ready2 vdd}}
    1.2 n_ready vss {{Mr4n nfet_01v8 1 0.15 vss ready3 ready}}
    1.2 p_ready vdd {{Mr4p pfet_01v8 2 0.15 ready ready3 vdd}}
}
set x_end [place_row $driver_groups]
lappend columns [expr {$x_end + 0.6}]
set cell_right [expr {$x_end + 1.6}]
choose_crossings
set driver_outputs {ckn dlyn ready ready3}
foreach net [concat $driver_outputs vdd vss] {
    lappend bottom_pins [list $net $cell_right {}]
}
lappend top_pins [list trk $cell_right {}]
lassign [route_row -1.0 [expr {$ring_top + 1.4}] 0.8] channel_bottom channel_top
right_ports bootstrap_driver bottom [concat $driver_outputs vdd vss] $cell_right
right_ports bootstrap_driver top trk $cell_right
dict set cell_size bootstrap_driver [list 0 $cell_right [expr {$channel_bottom - 0.4}] [expr {$channel_top + 0.4}]]

# BOOTSTRAP GATE
load bootstrap_gate
set gate_groups {
    0.0 n_select vss {
        {Ms0n nfet_01v8 1 0.15 vss sel seln}
        {Ms2n nfet_01v8 0.42 0.15 vss seln ck}
        {Ms1n nfet_01v8 0.42 0.15 ck ckn vss}
        {Ms3n nfet_01v8 0.42 0.15 vss dlyn dly6}
        {Ms4n nfet_01v8 0.42 0.15 dly6 seln vss}
    }
    1.2 p_select vdd {
        {Ms0p pfet_01v8 2 0.15 vdd sel seln}
        {Ms0c pfet_01v8 1 2 vdd seln vdd}
        {Ms2p pfet_01v8 1.68 0.15 vdd seln clock_stack}
        {Ms1p pfet_01v8 1.68 0.15 clock_stack ckn ck}
        {Ms4p pfet_01v8 1.68 0.15 vdd seln delay_stack}
        {Ms3p pfet_01v8 1.68 0.15 delay_stack dlyn dly6}
    }
    1.2 n_enable vss {
        {Me1n nfet_01v8 0.42 0.15 vss ck discharge}
        {Me2n nfet_01v8 0.42 0.15 discharge dly6 vss}
    }
    1.2 p_enable vdd {
        {Me2p pfet_01v8 2 0.15 discharge dly6 discharge_stack}
        {Me1p pfet_01v8 2 0.15 discharge_stack ck vdd}
    }
    1.2 n_boost vss {{Mf1n nfet_01v8 0.42 0.15 vss discharge boost}}
    1.2 p_boost vdd {
        {Mf1p pfet_01v8 0.42 0.3 boost discharge vdd}
        {Mpassup pfet_01v8 1 0.15 vdd boost pass_gate}
        {Mhold pfet_01v8 0.42 2 vdd hold_gate cascode}
        {Mhp1 pfet_01v8 0.42 0.15 vdd ready3 hold_gate}
        {Mhp2 pfet_01v8 0.42 0.15 hold_gate sel vdd}
        {Mholdweak pfet_01v8 0.42 20 vdd sel cascode}
    }
    1.2 n_hold vss {
        {Mhn1 nfet_01v8 0.42 0.15 hold_gate ready3 hold_nand}
        {Mhn2 nfet_01v8 0.42 0.15 hold_nand sel vss}
    }
    1.2 n_reset vss {
        {Mb2n nfet_01v8 1 0.15 vss ck reset_stack}
        {Mb1n nfet_01v8 1 0.15 reset_stack ready reset}
        {Mb3n nfet_01v8 0.42 0.5 reset ckn vdd}
        {Mb4n nfet_01v8 1 0.15 vdd ready3 reset}
        {Mb5n nfet_01v8 0.42 0.15 reset seln vdd}
        {Mbottom nfet_01v8 10 0.15 vss reset bottom}
        {Mpassdown nfet_01v8_lvt 0.42 0.3 bottom boost pass_gate}
        {Mdischarge nfet_01v8 0.42 0.15 vss discharge cascode}
        {Mbodyoff nfet_01v8 0.42 0.15 body discharge vss}
    }
    1.2 boot boot {
        {Mcharge pfet_01v8 4 0.15 vdd gate boot}
        {Mpass pfet_01v8 4 0.15 boot pass_gate gate}
    }
    7.0 cascode cascode {
        {Mcascode nfet_01v8_lvt 2 0.15 cascode vdd gate}
    }
    3.0 body body {
        {Minput nfet_01v8_lvt 0.42 1 bottom gate in}
        {Mbodyon nfet_01v8_lvt 0.84 0.15 in gate body}
        {Mmain nfet_01v8_lvt 12 0.15 in gate out}
    }
}
place_row $gate_groups
lappend columns [expr {[dict get $group_right boot] + 3.0}]
# DEEP N-WELL ISLAND
# Margin from a p-tap ring to the nwell, then the 1.03 um that the nwell
# reaches inside the deep n-well.
set margin 0.685
set dnw_left [expr {[dict get $group_left cascode] - $margin - 1.03}]
set dnw_right [expr {[dict get $group_right body] + $margin + 1.03}]
set dnw_bottom [expr {-$margin - 1.03}]
set dnw_top [expr {$ring_top + $margin + 1.03}]
setbox $dnw_left $dnw_bottom $dnw_right $dnw_top
sky130::deep_nwell_draw
set divider_left [expr {[dict get $group_right cascode] + $margin}]
set divider_right [expr {[dict get $group_left body] - $margin}]
rect nwell $divider_left [expr {$dnw_bottom - 0.4}] $divider_right [expr {$dnw_top + 0.4}]
set inner_bottom [expr {$dnw_bottom + 1.03}]
set inner_top [expr {$dnw_top - 1.03}]
rect pwell [expr {$dnw_left + 1.03}] $inner_bottom $divider_left $inner_top
rect pwell $divider_right $inner_bottom [expr {$dnw_right - 1.03}] $inner_top

# The island's tap ring is tied to vdd at its lower left corner.
set tie_x [expr {$dnw_left + 0.8}]
set tie_y [expr {$dnw_bottom - 0.03}]
setbox [expr {$tie_x - 0.085}] [expr {$tie_y - 0.085}] [expr {$tie_x + 0.085}] [expr {$tie_y + 0.085}]
sky130::mcon_draw vert
lappend bottom_pins [list vdd $tie_x $tie_y]

# The bootstrap capacitor sits below the source-drain channel, next to the
# deep n-well island, so that boot and gate stay short.
set cap_x [expr {$dnw_left - 8.78}]
set cell_left -1.0
set cell_right [expr {$dnw_right + 0.4 + 1.0}]

choose_crossings

# Port and capacitor ends of the tracks.
set cap_bottom_x [expr {$cap_x + 7.9}]
set cap_top_x [expr {$cap_x - 3.6}]
set gate_inputs {sel ckn dlyn ready ready3}
lappend bottom_pins [list in $cell_left {}] [list out $cell_right {}] [list vdd $cell_right {}] \
    [list vss $cell_right {}] [list bottom $cap_bottom_x {}] [list boot $cap_top_x {}] \
    [list boot [expr {$cap_top_x + 1.0}] {}]
foreach net $gate_inputs {
    lappend top_pins [list $net $cell_right {}]
}
# The gate cell's tracks sit on a wider pitch, because its clock tracks run the
# length of the row and kicked discharge past its rail at 1.98 V.
lassign [route_row -1.0 [expr {$dnw_top + 1.4}] 1.2] channel_bottom channel_top

# BOOTSTRAP CAPACITOR
# The bottom plate rises in metal 3 to its track. The top plate rises in
# metal 4 beside it and steps down through a short metal 3 bridge.
set cap_y [expr {$channel_bottom - 1.0 - 8.05}]
place [capacitor 15.7 15.7] $cap_x $cap_y
set bottom_y [dict get $track_y bottom bottom]
set boot_y [dict get $track_y bottom boot]
rect m3 [expr {$cap_bottom_x - 0.4}] [expr {$cap_y + 7.9}] [expr {$cap_bottom_x + 0.4}] [expr {$bottom_y + 0.3}]
kit_via via2 $cap_bottom_x $bottom_y 0.28
rect m4 [expr {$cap_top_x - 0.4}] [expr {$cap_y + 7.5}] [expr {$cap_top_x + 0.4}] [expr {$boot_y + 0.4}]
kit_via via3 $cap_top_x $boot_y 0.32
rect m3 [expr {$cap_top_x - 0.25}] [expr {$boot_y - 0.25}] [expr {$cap_top_x + 1.25}] [expr {$boot_y + 0.25}]
kit_via via2 [expr {$cap_top_x + 1.0}] $boot_y 0.28

# LABELS
track_pin in bottom [expr {$cell_left + 0.2}]
dict set port_y bootstrap_gate in [dict get $track_y bottom in]
right_ports bootstrap_gate bottom {out vdd vss} $cell_right
right_ports bootstrap_gate top $gate_inputs $cell_right
track_pin boot bottom [expr {$cap_top_x + 0.5}] 0
track_pin bottom bottom [expr {$cap_bottom_x - 0.5}] 0
dict set cell_size bootstrap_gate [list $cell_left $cell_right [expr {$cap_y - 8.05}] [expr {$channel_top + 0.4}]]

# SAMPLING CAPACITOR QUAD
load sampler_core
# Cs+ sits top left and bottom right, Cs- top right and bottom left. The right
# column is mirrored, so every bottom plate contact faces the centre gap.
set unit [capacitor 27.24 27.24]
set unit_half_width 14.55
set unit_half_height 13.82
set gap 4.0
set unit_x [expr {$unit_half_width + $gap / 2.0}]
set unit_y [expr {$unit_half_height + $gap / 2.0}]
place $unit [expr {-$unit_x}] $unit_y
place $unit $unit_x $unit_y h
place $unit [expr {-$unit_x}] [expr {-$unit_y}]
place $unit $unit_x [expr {-$unit_y}] h

# Each side crosses the other once, Cs+ on its top plates and Cs- on its
# bottom plates, so both see one bridge.
rect m3 -2.2 2.6 0.4 3.4
rect m3 -0.4 -3.4 0.4 3.4
rect m3 -0.4 -3.4 2.2 -2.6
kit_via via2 2.99 3.0 0.28
kit_via via2 -2.99 -3.0 0.28
rect m2 2.85 -0.15 3.13 3.0
rect m2 -3.13 -0.15 3.13 0.15
rect m2 -3.13 -3.0 -2.85 0.15

# Metal 4 only abuts the top plates, because a via or wire painted over the
# plate contact would split it.
set plate_edge [expr {$gap / 2.0 + 0.395}]
rect m4 4.2 -0.4 5.0 $plate_edge
rect m4 -5.0 -0.4 5.0 0.4
rect m4 -5.0 [expr {-$plate_edge}] -4.2 0.4

rect m4 -5.19 0.75 -4.01 $plate_edge
rect m4 4.01 [expr {-$plate_edge}] 5.19 -0.75
kit_via via4 -4.6 1.34 1.18
kit_via via4 4.6 -1.34 1.18
rect m5 -5.31 0.54 0.8 2.14
rect m5 -0.8 -2.14 0.8 2.14
rect m5 -0.8 -2.14 5.31 -0.54

# Top plate ports leave upwards from the upper units. The units on the
# diagonal through the upper right one are Cs+, so that both bottom plates are
# reached on the right edge, where the switches end.
set quad_top [expr {$unit_y + $unit_half_height}]
set quad_right [expr {$unit_x + $unit_half_width}]
set plate_top [expr {$quad_top - 0.395}]
rect m4 [expr {-$unit_x - 0.5}] $plate_top [expr {-$unit_x + 0.5}] [expr {$quad_top + 1.5}]
rect m4 [expr {$unit_x - 0.5}] $plate_top [expr {$unit_x + 0.5}] [expr {$quad_top + 1.5}]
pin sumn metal4 [expr {-$unit_x - 0.5}] [expr {$quad_top + 0.5}] [expr {-$unit_x + 0.5}] [expr {$quad_top + 1.5}]
pin sump metal4 [expr {$unit_x - 0.5}] [expr {$quad_top + 0.5}] [expr {$unit_x + 0.5}] [expr {$quad_top + 1.5}]

# SIDES
# The positive side sits above the quad and the negative side below it, its
# mirror image, with each gate cell next to the quad and its driver beyond it.
# Each cell's right edge meets the buses.
lassign [dict get $cell_size bootstrap_gate] gate_left gate_right gate_bottom gate_top
lassign [dict get $cell_size bootstrap_driver] driver_left driver_right driver_bottom driver_top
set right_edge [expr {$quad_right + 3.0}]
set gate_x [expr {$right_edge - $gate_right}]
set driver_x [expr {$right_edge - $driver_right}]
set gate_y [expr {$quad_top + 3.0 - $gate_bottom}]
set driver_y [expr {$gate_y + $gate_top + 1.0 - $driver_bottom}]

place bootstrap_gate $gate_x $gate_y
identify xswp
place bootstrap_driver $driver_x $driver_y
identify xdrvp
place bootstrap_gate $gate_x [expr {-$gate_y}] v
identify xswn
place bootstrap_driver $driver_x [expr {-$driver_y}] v
identify xdrvn

# BUSES
# Vertical metal 3 columns right of the cells. vdd, vss and trk run the whole
# height, and the driver outputs of each side run between its two cells.
set bus_nets {vdd vss trk ckn dlyn ready ready3}
set bus_pitch 1.0
foreach net $bus_nets {
    dict set bus_x $net [expr {$right_edge + 2.0 + $bus_pitch * [lsearch $bus_nets $net]}]
}

# A cell port at height y of a cell placed at cell_y, on side +1 or -1
proc port_height {cell net cell_y side} {
    global port_y
    return [expr {$side * ($cell_y + [dict get $port_y $cell $net])}]
}

proc bus_tap {net y} {
    global bus_x right_edge
    set x [dict get $bus_x $net]
    rect m2 [expr {$right_edge - 0.4}] [expr {$y - 0.13}] [expr {$x + 0.2}] [expr {$y + 0.13}]
    kit_via via2 $x $y 0.28
}

proc bus {net y1 y2} {
    global bus_x
    set x [dict get $bus_x $net]
    rect m3 [expr {$x - 0.25}] [expr {min($y1, $y2) - 0.25}] [expr {$x + 0.25}] [expr {max($y1, $y2) + 0.25}]
}

set reach {}
foreach side {1 -1} suffix {p n} {
    foreach net {vdd vss} {
        foreach cell {bootstrap_gate bootstrap_driver} cell_y [list $gate_y $driver_y] {
            set y [port_height $cell $net $cell_y $side]
            bus_tap $net $y
            dict lappend reach $net $y
        }
    }
    set y [port_height bootstrap_driver trk $driver_y $side]
    bus_tap trk $y
    dict lappend reach trk $y
    set y [port_height bootstrap_gate sel $gate_y $side]
    bus_tap vdd $y
    dict lappend reach vdd $y
    foreach net {ckn dlyn ready ready3} {
        set y_driver [port_height bootstrap_driver $net $driver_y $side]
        set y_gate [port_height bootstrap_gate $net $gate_y $side]
        bus_tap $net $y_driver
        bus_tap $net $y_gate
        bus $net $y_driver $y_gate
        set x [dict get $bus_x $net]
        set y [expr {($y_driver + $y_gate) / 2.0}]
        pin ${net}_$suffix metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    }
}
foreach net {vdd vss trk} {
    set ys [dict get $reach $net]
    bus $net [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]
    set x [dict get $bus_x $net]
    pin $net metal3 [expr {$x - 0.25}] -0.25 [expr {$x + 0.25}] 0.25
}

# Outputs to the bottom plates, down the right edge of the quad
set drop_x [expr {$quad_right + 2.5}]
foreach side {1 -1} net {botp botn} {
    set y_out [port_height bootstrap_gate out $gate_y $side]
    set y_plate [expr {$side * ($quad_top - 2.0)}]
    rect m2 [expr {$drop_x - 0.2}] [expr {$y_out - 0.13}] [expr {$right_edge + 0.2}] [expr {$y_out + 0.13}]
    kit_via via2 $drop_x $y_out 0.28
    rect m3 [expr {$drop_x - 0.3}] [expr {min($y_out, $y_plate) - 0.3}] [expr {$drop_x + 0.3}] [expr {max($y_out, $y_plate) + 0.3}]
    rect m3 [expr {$quad_right - 0.3}] [expr {$y_plate - 0.4}] [expr {$drop_x + 0.3}] [expr {$y_plate + 0.4}]
    pin $net metal3 [expr {$quad_right - 0.3}] [expr {$y_plate - 0.4}] [expr {$drop_x + 0.3}] [expr {$y_plate + 0.4}]
}

# Inputs at the left ends
foreach side {1 -1} net {inp inn} {
    set y [port_height bootstrap_gate in $gate_y $side]
    set x [expr {$gate_x + $gate_left}]
    rect m2 $x [expr {$y - 0.13}] [expr {$x + 0.4}] [expr {$y + 0.13}]
    pin $net metal2 $x [expr {$y - 0.13}] [expr {$x + 0.4}] [expr {$y + 0.13}]
}

# OUTPUT
select top cell
gds write $gds_file
quit -noprompt
