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

# BOOTSTRAPPED SWITCH
load bootstrap_switch

# Each device is name, model, w, l, left diffusion, gate, right diffusion.
# Every group shares one guard ring, with the space before it and its tap net.
# The logic alternates NMOS and PMOS groups stage by stage, so that each stage
# output is a short net and the stages do not run side by side in the channels.
# Wells of different nets need 1.27 um, and an nwell keeps 4.5 um from the
# deep n-well.
set groups {
    0.0 n_clock1 vss {{Mi1n nfet_01v8 0.42 0.15 vss trk ckn}}
    1.2 p_clock1 vdd {{Mi1p pfet_01v8 0.84 0.15 ckn trk vdd}}
    1.2 n_clock2 vss {{Mi2n nfet_01v8 1 0.15 vss ckn ck}}
    1.2 p_clock2 vdd {{Mi2p pfet_01v8 2 0.15 ck ckn vdd}}
    1.2 n_delay1 vss {{Md1n nfet_01v8 0.42 0.15 vss ck dly1}}
    1.2 p_delay1 vdd {{Md1p pfet_01v8 0.84 0.15 dly1 ck vdd}}
    1.2 n_delay2 vss {{Md2n nfet_01v8 0.42 0.15 vss dly1 dly2}}
    1.2 p_delay2 vdd {{Md2p pfet_01v8 0.84 0.15 dly2 dly1 vdd}}
    1.2 n_delay3 vss {{Md3n nfet_01v8 0.42 0.15 vss dly2 dly3}}
    1.2 p_delay3 vdd {{Md3p pfet_01v8 0.84 0.15 dly3 dly2 vdd}}
    1.2 n_delay4 vss {{Md4n nfet_01v8 0.42 0.15 vss dly3 dly4}}
    1.2 p_delay4 vdd {{Md4p pfet_01v8 0.84 0.15 dly4 dly3 vdd}}
    1.2 n_delay5 vss {{Md5n nfet_01v8 0.42 0.15 vss dly4 dly5}}
    1.2 p_delay5 vdd {{Md5p pfet_01v8 0.84 0.15 dly5 dly4 vdd}}
    1.2 n_delay6 vss {{Md6n nfet_01v8 0.42 0.15 vss dly5 dly6}}
    1.2 p_delay6 vdd {{Md6p pfet_01v8 0.84 0.15 dly6 dly5 vdd}}
    1.2 n_enable vss {
        {Me1n nfet_01v8 0.42 0.15 vss ck discharge}
        {Me2n nfet_01v8 0.42 0.15 discharge dly6 vss}
    }
    1.2 p_enable vdd {
        {Me2p pfet_01v8 1 0.15 discharge dly6 discharge_stack}
        {Me1p pfet_01v8 1 0.15 discharge_stack ck vdd}
    }
    1.2 n_boost vss {{Mf1n nfet_01v8 0.42 0.15 vss discharge boost}}
    1.2 p_boost vdd {{Mf1p pfet_01v8 0.42 0.3 boost discharge vdd}}
    1.2 n_ready1 vss {{Mr1n nfet_01v8 0.42 0.15 vss boost ready1}}
    1.2 p_ready1 vdd {{Mr1p pfet_01v8 0.84 0.15 ready1 boost vdd}}
    1.2 n_ready2 vss {{Mr2n nfet_01v8 0.42 0.15 vss ready1 ready2}}
    1.2 p_ready2 vdd {
        {Mr2p pfet_01v8 0.84 0.15 ready2 ready1 vdd}
        {Mhold pfet_01v8 0.42 2 vdd ready2 cascode}
    }
    1.2 n_ready3 vss {{Mr3n nfet_01v8 0.42 0.15 vss ready2 ready3}}
    1.2 p_ready3 vdd {{Mr3p pfet_01v8 0.84 0.15 ready3 ready2 vdd}}
    1.2 n_ready vss {{Mr4n nfet_01v8 0.42 0.15 vss ready3 ready}}
    1.2 p_ready vdd {
        {Mr4p pfet_01v8 0.84 0.15 ready ready3 vdd}
        {Mpassup pfet_01v8 1 0.15 vdd boost pass_gate}
    }
    1.2 n_reset vss {
        {Mb2n nfet_01v8 1 0.15 vss ck reset_stack}
        {Mb1n nfet_01v8 1 0.15 reset_stack ready reset}
        {Mb3n nfet_01v8 0.42 0.5 reset ckn vdd}
        {Mb4n nfet_01v8 1 0.15 vdd ready3 reset}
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

# Gate contacts face up into the gate channel and the diffusion strips face
# down into the source-drain channel.
set bottom_pins {}
set top_pins {}
set columns {}
set ring_top 0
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

set free_columns $columns
foreach net [nets_of $top_pins] {
    if {$net ni [nets_of $bottom_pins]} continue
    set xs [concat [xs_of $bottom_pins $net] [xs_of $top_pins $net]]
    set centre [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2.0}]
    set best {}
    foreach column $free_columns {
        if {$best eq {} || abs($column - $centre) < abs($best - $centre)} {set best $column}
    }
    set free_columns [lsearch -all -inline -not -exact $free_columns $best]
    dict set crossings $net $best
}

# Port and capacitor ends of the tracks.
set cap_bottom_x [expr {$cap_x + 7.9}]
set cap_top_x [expr {$cap_x - 3.6}]
lappend bottom_pins [list in $cell_left {}] [list out $cell_right {}] [list vdd $cell_right {}] \
    [list vss $cell_right {}] [list bottom $cap_bottom_x {}] [list boot $cap_top_x {}] \
    [list boot [expr {$cap_top_x + 1.0}] {}]
lappend top_pins [list trk $cell_right {}]
dict for {net column} $crossings {
    lappend bottom_pins [list $net $column {}]
    lappend top_pins [list $net $column {}]
}

proc channel_order {pins} {
    set spans {}
    foreach net [nets_of $pins] {
        lappend spans [list $net [tcl::mathfunc::min {*}[xs_of $pins $net]]]
    }
    set order {}
    foreach span [lsort -real -index 1 $spans] {lappend order [lindex $span 0]}
    return $order
}

# The wide track pitch keeps the coupling between neighbouring tracks small,
# because every kick adds to the overshoot of the switch logic nodes.
set pitch 0.8
set bottom_order [channel_order $bottom_pins]
set top_order [channel_order $top_pins]
set bottom_start -1.0
set top_start [expr {$dnw_top + 0.4 + 1.0}]
foreach net $bottom_order {
    dict set track_y bottom $net [expr {$bottom_start - $pitch * [lsearch $bottom_order $net]}]
}
foreach net $top_order {
    dict set track_y top $net [expr {$top_start + $pitch * [lsearch $top_order $net]}]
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
draw_channel bottom $bottom_pins
draw_channel top $top_pins
set channel_bottom [expr {$bottom_start - $pitch * ([llength $bottom_order] - 1)}]

dict for {net column} $crossings {
    rect m1 [expr {$column - 0.13}] [dict get $track_y bottom $net] \
        [expr {$column + 0.13}] [dict get $track_y top $net]
}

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
proc track_pin {name side x {port 1}} {
    global track_y
    set y [dict get $track_y $side $name]
    pin $name metal2 [expr {$x - 0.2}] [expr {$y - 0.13}] [expr {$x + 0.2}] [expr {$y + 0.13}] $port
}
track_pin in bottom [expr {$cell_left + 0.2}]
track_pin out bottom [expr {$cell_right - 0.2}]
track_pin vdd bottom [expr {$cell_right - 0.2}]
track_pin vss bottom [expr {$cell_right - 0.2}]
track_pin trk top [expr {$cell_right - 0.2}]
track_pin boot bottom [expr {$cap_top_x + 0.5}] 0
track_pin bottom bottom [expr {$cap_bottom_x - 0.5}] 0

set switch_out_y [dict get $track_y bottom out]
set switch_in_y [dict get $track_y bottom in]
set switch_trk_y [dict get $track_y top trk]
set switch_vdd_y [dict get $track_y bottom vdd]
set switch_vss_y [dict get $track_y bottom vss]
set switch_bottom [expr {$cap_y - 8.05}]
set switch_left $cell_left
set switch_right $cell_right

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

# Top plate ports leave upwards from the upper units.
set quad_top [expr {$unit_y + $unit_half_height}]
set plate_top [expr {$quad_top - 0.395}]
rect m4 [expr {-$unit_x - 0.5}] $plate_top [expr {-$unit_x + 0.5}] [expr {$quad_top + 1.5}]
rect m4 [expr {$unit_x - 0.5}] $plate_top [expr {$unit_x + 0.5}] [expr {$quad_top + 1.5}]
pin sump metal4 [expr {-$unit_x - 0.5}] [expr {$quad_top + 0.5}] [expr {-$unit_x + 0.5}] [expr {$quad_top + 1.5}]
pin sumn metal4 [expr {$unit_x - 0.5}] [expr {$quad_top + 0.5}] [expr {$unit_x + 0.5}] [expr {$quad_top + 1.5}]

# SWITCHES
# The switch output track lines up with the lower part of the upper units.
set quad_left [expr {-$unit_x - $unit_half_width}]
set switch_gap 4.0
set edge [expr {$quad_left - $switch_gap}]
set switch_y [expr {$unit_y - $unit_half_height + 2.0 - $switch_out_y}]
set switch_x [expr {$edge - $switch_right}]
place bootstrap_switch $switch_x $switch_y
identify xswp
place bootstrap_switch [expr {-$switch_x}] $switch_y h
identify xswn

# Outputs to the bottom plates
foreach side {1 -1} net {botp botn} {
    set y [expr {$switch_y + $switch_out_y}]
    set x_edge [expr {$side * $edge}]
    set x_via [expr {$side * ($quad_left - 1.0)}]
    rect m2 [expr {min($x_edge, $x_via) - 0.2}] [expr {$y - 0.13}] [expr {max($x_edge, $x_via) + 0.2}] [expr {$y + 0.13}]
    kit_via via2 $x_via $y 0.28
    set x_plate [expr {$side * $quad_left}]
    rect m3 [expr {min($x_via, $x_plate) - 0.3}] [expr {$y - 0.4}] [expr {max($x_via, $x_plate) + 0.3}] [expr {$y + 0.4}]
    pin $net metal3 [expr {min($x_via, $x_plate) - 0.3}] [expr {$y - 0.4}] [expr {max($x_via, $x_plate) + 0.3}] [expr {$y + 0.4}]
}

# Shared supplies and clock run below the quad in their own tracks.
set bus_start [expr {min(-$unit_y - $unit_half_height, $switch_y + $switch_bottom) - 1.5}]
set k 0
foreach net {trk vdd vss} {
    set y_track [expr {$switch_y + [set switch_${net}_y]}]
    set y_bus [expr {$bus_start - 0.6 * $k}]
    set x_column [expr {$edge + 0.6 + 0.6 * $k}]
    foreach side {-1 1} {
        set x [expr {$side * $x_column}]
        rect m2 [expr {min($side * $edge, $x) - 0.2}] [expr {$y_track - 0.13}] [expr {max($side * $edge, $x) + 0.2}] [expr {$y_track + 0.13}]
        via1 $x $y_track
        rect m1 [expr {$x - 0.13}] $y_bus [expr {$x + 0.13}] $y_track
        via1 $x $y_bus
    }
    rect m2 [expr {$x_column - 0.2}] [expr {$y_bus - 0.13}] [expr {-$x_column + 0.2}] [expr {$y_bus + 0.13}]
    pin $net metal2 -0.2 [expr {$y_bus - 0.13}] 0.2 [expr {$y_bus + 0.13}]
    incr k
}

# Inputs at the outer ends
set y_in [expr {$switch_y + $switch_in_y}]
set x_in [expr {$switch_x + $switch_left}]
rect m2 $x_in [expr {$y_in - 0.13}] [expr {$x_in + 0.4}] [expr {$y_in + 0.13}]
pin inp metal2 $x_in [expr {$y_in - 0.13}] [expr {$x_in + 0.4}] [expr {$y_in + 0.13}]
rect m2 [expr {-$x_in - 0.4}] [expr {$y_in - 0.13}] [expr {-$x_in}] [expr {$y_in + 0.13}]
pin inn metal2 [expr {-$x_in - 0.4}] [expr {$y_in - 0.13}] [expr {-$x_in}] [expr {$y_in + 0.13}]

# OUTPUT
select top cell
gds write $gds_file
quit -noprompt
