source [file join [file dirname [info script]] draw.tcl]

namespace eval clkgen {
    namespace path ::draw

    # Each slot is a p device and an n device on one centre, "-" where the row
    # is empty. The fields are name w l drain gate source, then how drain and
    # source leave: ch to a channel track, rail to the row's tie strip, join to
    # the facing terminal of the next device in the row.
    # The lower pair has its n row at the bottom and holds the input gate, the
    # sampling delay, the trk driver and the track request, the upper pair has
    # its n row at the top and holds the bot guard delay, the bot window and the
    # bot driver. The two p rows share one n-well and its tie strip.
    # The track request sits at the right end of the lower pair, under the bot
    # driver, so that bot stays short: each femtofarad on bot slows its rising
    # edge by about 30 ps at slow.
    variable lower_pair {
        {xgate_xpa 0.15 0.2 gaten clk vdd ch rail}
        {xgate_xna 0.15 0.13 gaten clk xgate_mid ch ch}
        {xgate_xpb 0.15 0.2 gaten en vdd ch rail}
        {xgate_xnb 0.15 0.13 xgate_mid en vss ch rail}
        {xgate_xhold 1 0.5 vdd xgate_mid vdd rail rail}
        -
        {xgbuf_xp 0.15 0.2 gate gaten vdd ch rail}
        {xgbuf_xn 0.15 0.13 gate gaten vss ch rail}
        {xd1a_xr 0.3 2 xd1a_mid vss vdd join rail}
        -
        {xd1a_xp 0.15 0.13 d1a gate xd1a_mid ch join}
        {xd1a_xn 0.15 0.13 d1a gate vss ch rail}
        {xd1a_xload 1 1 vdd d1a vdd rail rail}
        -
        {xd1b_xr 0.3 1 xd1b_mid vss vdd join rail}
        -
        {xd1b_xp 0.15 0.13 gate_late d1a xd1b_mid ch join}
        {xd1b_xn 0.15 0.13 gate_late d1a vss ch rail}
        {xd1b_xload 1 1 vdd gate_late vdd rail rail}
        -
        {xreqi_xp 0.15 0.2 req reqn vdd ch rail}
        {xreqi_xn 0.15 0.13 req reqn vss ch rail}
        -
        {xreq_hold 1 0.5 vss req vss rail rail}
        {xtrkbuf1_xp 0.3 0.2 trkd req vdd ch rail}
        {xtrkbuf1_xn 0.15 0.13 trkd req vss ch rail}
        -
        {xtrkd_hold 1 0.5 vss trkd vss rail rail}
        {xtrkbuf2_xp 1.25 0.2 trk trkd vdd ch rail}
        {xtrkbuf2_xn 0.4 0.13 trk trkd vss ch rail}
        {xreq_xpb 0.15 0.2 reqn trk xreq_mid ch ch}
        {xreq_xnb 0.15 0.13 xreq_low trk vss ch rail}
        {xreq_xpa 0.15 0.2 reqn gate_late vdd ch rail}
        {xreq_xna 0.15 0.13 reqn gate_late xreq_low ch ch}
        {xreq_xhold_low 1 0.5 vdd xreq_low vdd rail rail}
        {xreq_xhold_mid 1 0.5 vss xreq_mid vss rail rail}
        {xreq_xpd 0.15 0.2 xreq_mid gate vdd ch rail}
        {xreq_xnc 0.15 0.13 xreq_low gate xreq_stack ch join}
        {xreq_xpc 0.15 0.2 xreq_mid bot vdd ch rail}
        {xreq_xnd 0.15 0.13 xreq_stack bot vss join rail}
    }

    variable upper_pair {
        {xd2a_xr 0.3 5 xd2a_mid vss vdd join rail}
        -
        {xd2a_xp 0.15 0.13 d2a trk xd2a_mid ch join}
        {xd2a_xn 0.15 0.13 d2a trk vss ch rail}
        {xd2a_xload 1 1 vdd d2a vdd rail rail}
        -
        {xd2b_xr 0.3 1 xd2b_mid vss vdd join rail}
        -
        {xd2b_xp 0.15 0.13 trk_late d2a xd2b_mid ch join}
        {xd2b_xn 0.15 0.13 trk_late d2a vss ch rail}
        {xd2b_xload 1 1 vdd trk_late vdd rail rail}
        -
        {xbot_xpa 0.15 0.2 botx trk_late vdd ch rail}
        {xbot_xna 0.15 0.13 botx trk_late xbot_mid ch ch}
        {xbot_xpb 0.15 0.2 botx gaten vdd ch rail}
        {xbot_xnb 0.15 0.13 xbot_mid gaten vss ch rail}
        {xbot_xhold 1 0.5 vdd xbot_mid vdd rail rail}
        -
        {xbotbuf1_xp 0.15 0.2 window botx vdd ch rail}
        {xbotbuf1_xn 0.15 0.13 window botx vss ch rail}
        {xwindow_hold 1 0.5 vdd window vdd rail rail}
        -
        {xbotbuf2_xp 0.4 0.2 bot window vdd ch rail}
        {xbotbuf2_xn 0.15 0.13 bot window vss ch rail}
    }

    # devices drawn with the drain on the right
    variable flipped {
        xgate_xpb xd1a_xr xd1a_xp xd1a_xn xd1b_xr xd1b_xp xd1b_xn xreq_xpb
        xreq_xnb xreq_xpd xd2a_xr xd2a_xp xd2a_xn xd2b_xr xd2b_xp xd2b_xn
        xbot_xpb
    }

    # Metal3 tracks of each channel, lowest first
    # where a column falling from the upper row and one rising from the lower
    # row share an x, the falling one must end on the higher track
    # A vss track is a shield. gate runs the length of the lower pair above
    # one, because beside reqn and trk the three kicked each other past the
    # rails. gaten runs below one in the upper channel, because with trk rising
    # at the same time its edge kicked d2a past vdd. botx keeps off trk's track.
    variable lower_tracks {
        {clk req xreq_mid}
        {en d1a trkd xreq_low}
        {gaten gate_late bot}
        {xgate_mid trk}
        {reqn}
        {vss}
        {gate}
    }

    variable upper_tracks {
        {gaten}
        {vss}
        {d2a botx}
        {trk_late bot}
        {xbot_mid window}
        {trk}
    }

    variable track_pitch 0.6
    variable track_margin 0.5
    variable slot_gap 0.3

    # Channel columns stand 0.55 um clear of the gate column, because a column
    # pair at minimum space couples about 0.2 fF/um, and with it the gate
    # outputs were kicked 60 to 75 mV past the rails at slow.
    variable column_offset 0.75
    variable gate_jog 0.55

    # columns left of the rows: vss joins both tie strips, clk and en come up
    # from their pads, gaten goes up to the upper channel
    variable vss_column 0.35
    variable clk_column 1.0
    variable vdd_column 1.3
    variable en_column 1.6
    variable gaten_column 2.2
    variable rows_left 2.6

    variable devices {}
}

# via1 or via2 centred on x y with the pads that core.tcl uses
proc clkgen::via {level x y net} {
    switch $level {
        1 {
            rect m1 [expr {$x - 0.11}] [expr {$y - 0.15}] [expr {$x + 0.11}] [expr {$y + 0.15}] $net
            rect m2 [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] [expr {$y + 0.15}] $net
        }
        2 {
            rect m2 [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] [expr {$y + 0.15}] $net
            rect m3 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}] $net
        }
    }
    draw::rect via$level [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# a Metal2 column between two heights
proc clkgen::riser {net x y0 y1} {
    rect m2 [expr {$x - 0.1}] $y0 [expr {$x + 0.1}] $y1 $net
}

proc clkgen::model {row} {
    return [expr {$row eq "p" ? "pmos" : "nmos"}]
}

# generate one device, turned as listed, and keep its geometry relative to
# its bounding box
proc clkgen::generate {row spec facing} {
    variable flipped
    variable devices
    lassign $spec name w l drain gate source droute sroute
    set options [list w $w l $l nf 1 viagate 0]
    if {$facing eq "up"} {
        lappend options topc 1 botc 0
    } else {
        lappend options topc 0 botc 1
    }
    if {$droute ne "ch"} {
        lappend options viadrn 0
    }
    if {$sroute ne "ch"} {
        lappend options viasrc 0
    }
    if {$l > 1} {
        # a full-length gate contact row sits too close to the dogbone contacts
        lappend options polycov 50
    }
    # apart from the others until placed, because magic refuses a cell on an
    # exact copy of itself
    set spot [expr {-20*([dict size $devices] + 1)}]um
    box values $spot 0 $spot 0
    magic::gencell sg13g2::sg13_lv_[model $row] $name {*}$options
    select cell $name
    if {$name in $flipped} {
        sideways
    }
    lassign [box values] bx0 by0 bx1 by1
    set geometry [dict create row $row spec $spec width [expr {$bx1 - $bx0}] height [expr {$by1 - $by0}]]
    foreach terminal {D S G} {
        findlabel $name/$terminal
        lassign [box values] x y
        dict set geometry $terminal [list [expr {$x - $bx0}] [expr {$y - $by0}]]
    }
    dict set geometry half [expr {max($w/2.0, 0.15)}]
    dict set devices $name $geometry
    return $name
}

# side of a device's channel terminal, -1 or 1 from its centre, where it has
# exactly one, else 0
proc clkgen::lone_side {name} {
    variable devices
    set geometry [dict get $devices $name]
    lassign [dict get $geometry spec] name w l drain gate source droute sroute
    if {($droute eq "ch") == ($sroute eq "ch")} {
        return 0
    }
    set half [expr {[dict get $geometry width]/2.0}]
    set terminal [expr {$droute eq "ch" ? "D" : "S"}]
    return [expr {[lindex [dict get $geometry $terminal] 0] > $half ? 1 : -1}]
}

# the gate columns of a slot step away from the lone channel terminals, where
# every device of the slot has one on the same side
proc clkgen::set_jogs {p n} {
    variable devices
    set names {}
    foreach spec [list $p $n] {
        if {$spec ne "-"} {
            lappend names [lindex $spec 0]
        }
    }
    set sides [lsort -unique [lmap name $names {lone_side $name}]]
    set jog [expr {[llength $sides] == 1 ? -[lindex $sides 0] : 0}]
    foreach name $names {
        dict set devices $name jog $jog
    }
}

# left and right reach of a device from its centre
proc clkgen::reach {name} {
    variable devices
    variable column_offset
    variable gate_jog
    set geometry [dict get $devices $name]
    set half [expr {[dict get $geometry width]/2.0}]
    set diffusion [expr {[dict get $geometry row] eq "p" ? $half - 0.31 : $half}]
    lassign [dict get $geometry spec] name w l drain gate source droute sroute
    set left $diffusion
    set right $diffusion
    foreach terminal {D S} route [list $droute $sroute] {
        set x [expr {[lindex [dict get $geometry $terminal] 0] - $half}]
        if {$route eq "ch"} {
            set reach [expr {max($diffusion, max(abs($x), $column_offset) + 0.1)}]
        } elseif {[dict get $geometry jog] != 0} {
            set reach [expr {max($diffusion, $gate_jog + 0.1)}]
        } else {
            continue
        }
        if {$x < 0} {
            set left $reach
        } else {
            set right $reach
        }
    }
    return [list $left $right]
}

# x centres of the slots of a pair, from x
proc clkgen::place_slots {pair x} {
    variable slot_gap
    set centres {}
    set first 1
    foreach {p n} $pair {
        set_jogs $p $n
        set left 0
        set right 0
        foreach spec [list $p $n] {
            if {$spec ne "-"} {
                lassign [reach [lindex $spec 0]] device_left device_right
                set left [expr {max($left, $device_left)}]
                set right [expr {max($right, $device_right)}]
            }
        }
        set centre [expr {$x + ($first ? 0 : $slot_gap) + $left}]
        lappend centres $centre
        set x [expr {$centre + $right}]
        set first 0
    }
    return [list $centres $x]
}

# extent of a device's diffusion on the side away from its gate contact, from
# the bbox edge that faces the channel
proc clkgen::depth {name} {
    variable devices
    set geometry [dict get $devices $name]
    set y [lindex [dict get $geometry D] 1]
    set half [dict get $geometry half]
    return [dict create up [expr {[dict get $geometry height] - $y + $half}] down [expr {$y + $half}]]
}

proc clkgen::row_depth {names facing} {
    set deepest 0
    foreach name $names {
        set deepest [expr {max($deepest, [dict get [depth $name] $facing])}]
    }
    return $deepest
}

# move a device so that its centre is at x and its channel-side edge at y
proc clkgen::put {name x y facing} {
    variable devices
    set geometry [dict get $devices $name]
    set x0 [snap [expr {$x - [dict get $geometry width]/2.0}]]
    set y0 [snap [expr {$facing eq "up" ? $y - [dict get $geometry height] : $y}]]
    select cell $name
    move to ${x0}um ${y0}um
    dict set devices $name centre $x
    dict set devices $name origin [list $x0 $y0]
}

proc clkgen::terminal {name terminal} {
    variable devices
    set geometry [dict get $devices $name]
    lassign [dict get $geometry origin] x0 y0
    lassign [dict get $geometry $terminal] x y
    return [list [expr {$x0 + $x}] [expr {$y0 + $y}]]
}

proc clkgen::track_y {channel net} {
    variable tracks
    variable track_pitch
    set index 0
    foreach row [dict get $tracks $channel rows] {
        if {$net in $row} {
            return [expr {[dict get $tracks $channel base] + $index*$track_pitch}]
        }
        incr index
    }
    error "no track for $net in the $channel channel"
}

# a Metal2 column from y to the net's track, with its via
proc clkgen::column {channel net x from} {
    variable columns
    set y [track_y $channel $net]
    set reach [expr {$y > $from ? $y + 0.15 : $y - 0.15}]
    riser $net $x $from $reach
    rect m3 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}] $net
    draw::rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    dict lappend columns [list $channel $net] $x
}

# wire one placed device: gate and channel terminals to tracks, rail
# terminals to the row's strip, a gate on the other rail across the channel
proc clkgen::wire {name channel facing rail_y rail_net far_y far_net} {
    variable devices
    variable column_offset
    variable gate_jog
    set geometry [dict get $devices $name]
    lassign [dict get $geometry spec] name w l drain gate source droute sroute
    set centre [dict get $geometry centre]
    set toward [expr {$facing eq "up" ? 1 : -1}]

    # gate: Metal1 out of the contact to a via, then a column, which steps
    # away from a lone channel terminal on Metal2
    lassign [terminal $name G] gx gy
    set vy [expr {$gy + $toward*0.2}]
    rect m1 [expr {$gx - 0.1}] $gy [expr {$gx + 0.1}] [expr {$vy + $toward*0.15}] $gate
    via 1 $gx $vy $gate
    if {$gate eq $far_net} {
        riser $gate $gx [expr {$vy - $toward*0.15}] $far_y
        via 1 $gx $far_y $gate
    } elseif {$gate eq $rail_net} {
        error "$name has its gate on its own rail"
    } else {
        set cx [expr {$gx + [dict get $geometry jog]*$gate_jog}]
        if {$cx != $gx} {
            rect m2 $gx [expr {$vy - 0.15}] $cx [expr {$vy + 0.15}] $gate
        }
        column $channel $gate $cx [expr {$vy - $toward*0.15}]
    }

    set pad [expr {max(0.145, ($w - 0.27)/2.0)}]
    foreach terminal {D S} net [list $drain $source] route [list $droute $sroute] {
        lassign [terminal $name $terminal] tx ty
        switch $route {
            rail {
                if {$net ne $rail_net} {
                    error "$name $terminal is $net, not $rail_net"
                }
                rect m1 [expr {$tx - 0.13}] $ty [expr {$tx + 0.13}] $rail_y $net
            }
            ch {
                set side [expr {$tx < $centre ? -1 : 1}]
                set x [expr {$centre + $side*max(abs($tx - $centre), $column_offset)}]
                rect m2 [expr {$tx - 0.1}] [expr {$ty - $pad}] [expr {$tx + 0.1}] [expr {$ty + $pad}] $net
                rect m2 $tx [expr {$ty - 0.145}] $x [expr {$ty + 0.145}] $net
                column $channel $net $x [expr {$ty - $toward*0.145}]
                dict set devices $name [expr {$terminal eq "D" ? "drain_column" : "source_column"}] [list $x $ty]
                # the contact's own Metal1 is under the minimum area
                rect m1 [expr {$tx - 0.13}] $ty [expr {$tx + 0.13}] [expr {$ty - $toward*0.4}] $net
            }
            join {}
            default {
                error "$name $terminal has no route $route"
            }
        }
    }
}

# Metal1 between the facing terminals of neighbours that share a net
# The strap keeps to the contact's own height, because the gate contact of the
# device on the right sits 0.18 um below it.
proc clkgen::join_row {names} {
    set previous ""
    foreach name $names {
        if {$previous ne ""} {
            lassign [left_right $previous] - - - facing_terminal facing_net facing_route
            lassign [left_right $name] terminal net route
            if {$facing_route eq "join" || $route eq "join"} {
                if {$facing_route ne "join" || $route ne "join" || $facing_net ne $net} {
                    error "$previous and $name do not join"
                }
                lassign [terminal $previous $facing_terminal] x0 y0
                lassign [terminal $name $terminal] x1 y1
                if {abs($y0 - $y1) > 0.001} {
                    error "$previous and $name have their contacts at different heights"
                }
                rect m1 [expr {$x0 - 0.15}] [expr {$y0 - 0.105}] [expr {$x1 + 0.15}] [expr {$y0 + 0.105}] $net
            }
        }
        set previous $name
    }
}

# terminal, net and route on the left, then on the right
proc clkgen::left_right {name} {
    variable devices
    set geometry [dict get $devices $name]
    lassign [dict get $geometry spec] name w l drain gate source droute sroute
    set drain_entry [list D $drain $droute]
    set source_entry [list S $source $sroute]
    if {[lindex [terminal $name D] 0] < [lindex [terminal $name S] 0]} {
        return [list {*}$drain_entry {*}$source_entry]
    }
    return [list {*}$source_entry {*}$drain_entry]
}

proc clkgen::draw {} {
    variable lower_pair
    variable upper_pair
    variable lower_tracks
    variable upper_tracks
    variable track_pitch
    variable track_margin
    variable rows_left
    variable vss_column
    variable clk_column
    variable vdd_column
    variable en_column
    variable gaten_column
    variable devices [dict create]
    variable columns [dict create]
    variable tracks [dict create]

    draw::empty clkgen

    # devices, with the gate contact toward the row's channel
    foreach {pair rows} [list lower {n up p down} upper {p up n down}] {
        set slots [set ${pair}_pair]
        foreach {row facing} $rows {
            set names {}
            foreach {p n} $slots {
                set spec [set $row]
                if {$spec ne "-"} {
                    lappend names [generate $row $spec $facing]
                }
            }
            set row_names($pair,$row) $names
            set row_facing($pair,$row) $facing
        }
        lassign [place_slots $slots $rows_left] centres($pair) ends($pair)
    }

    # heights, from the lower tie strip up
    set lower_strip 0.45
    set lower_edge [expr {$lower_strip + 0.65 + [row_depth $row_names(lower,n) up]}]
    dict set tracks lower base [expr {$lower_edge + $track_margin}]
    dict set tracks lower rows $lower_tracks
    set lower_top [expr {[dict get $tracks lower base] + ([llength $lower_tracks] - 1)*$track_pitch}]
    set lower_p_edge [expr {$lower_top + $track_margin}]
    set well_tie_y [expr {$lower_p_edge + [row_depth $row_names(lower,p) down] + 0.65}]
    set upper_p_edge [expr {$well_tie_y + 0.65 + [row_depth $row_names(upper,p) up]}]
    dict set tracks upper base [expr {$upper_p_edge + $track_margin}]
    dict set tracks upper rows $upper_tracks
    set upper_top [expr {[dict get $tracks upper base] + ([llength $upper_tracks] - 1)*$track_pitch}]
    set upper_n_edge [expr {$upper_top + $track_margin}]
    set upper_strip [expr {$upper_n_edge + [row_depth $row_names(upper,n) down] + 0.65}]
    set edge(lower,n) $lower_edge
    set edge(lower,p) $lower_p_edge
    set edge(upper,p) $upper_p_edge
    set edge(upper,n) $upper_n_edge

    # placement on the slot centres
    foreach pair {lower upper} {
        foreach centre $centres($pair) {p n} [set ${pair}_pair] {
            foreach row {p n} spec [list $p $n] {
                if {$spec ne "-"} {
                    put [lindex $spec 0] $centre $edge($pair,$row) $row_facing($pair,$row)
                }
            }
        }
    }

    # wiring of the rows
    foreach pair {lower upper} {
        set vss_strip [expr {$pair eq "lower" ? $lower_strip : $upper_strip}]
        foreach row {p n} {
            if {$row eq "p"} {
                set rail [list $well_tie_y vdd $vss_strip vss]
            } else {
                set rail [list $vss_strip vss $well_tie_y vdd]
            }
            foreach name $row_names($pair,$row) {
                wire $name $pair $row_facing($pair,$row) {*}$rail
            }
            join_row $row_names($pair,$row)
        }
    }

    # extents of the rows and the well
    set right_edge [expr {max($ends(lower), $ends(upper))}]
    set well_left 1e9
    set well_right -1e9
    dict for {name geometry} $devices {
        if {[dict get $geometry row] eq "p"} {
            lassign [dict get $geometry origin] x0
            set well_left [expr {min($well_left, $x0)}]
            set well_right [expr {max($well_right, $x0 + [dict get $geometry width])}]
        }
    }

    # trk and bot change channel right of the rows, 1.4 um apart
    set trk_column [expr {$right_edge + 0.62}]
    set bot_column [expr {$trk_column + 1.6}]
    set top [expr {$upper_strip + 0.3}]
    set cell_right [expr {$bot_column + 0.4}]

    # ties
    foreach y [list $lower_strip $upper_strip] {
        lappend draw::shapes [list m1 vss {*}[tie 0.2 [expr {$y - 0.08}] $cell_right [expr {$y + 0.08}]]]
    }
    draw::rect nwell $well_left $edge(lower,p) $well_right $edge(upper,p)
    lappend draw::shapes [list m1 vdd {*}[well_tie [expr {$well_left + 0.45}] [expr {$well_tie_y - 0.08}] \
        [expr {$well_right - 0.45}] [expr {$well_tie_y + 0.08}]]]

    # supplies at the left edge
    riser vss $vss_column $lower_strip $upper_strip
    rect m2 [expr {$vss_column - 0.15}] $lower_strip [expr {$vss_column + 0.15}] $upper_strip vss
    via 1 $vss_column $lower_strip vss
    via 1 $vss_column $upper_strip vss
    via 2 $vss_column $lower_strip vss
    pin vss m3 0 [expr {$lower_strip - 0.3}] 0.6 [expr {$lower_strip + 0.3}]
    rect m1 [expr {$vdd_column - 0.11}] [expr {$well_tie_y - 0.13}] [expr {$well_left + 0.5}] [expr {$well_tie_y + 0.13}] vdd
    via 1 $vdd_column $well_tie_y vdd
    via 2 $vdd_column $well_tie_y vdd
    rect m2 [expr {$vdd_column - 0.12}] [expr {$well_tie_y - 0.3}] [expr {$vdd_column + 0.12}] [expr {$well_tie_y + 0.3}] vdd
    pin vdd m3 0 [expr {$well_tie_y - 0.3}] [expr {$vdd_column + 0.15}] [expr {$well_tie_y + 0.3}]

    # clk and en from the bottom edge, gaten over to the upper channel
    foreach net {clk en} x [list $clk_column $en_column] {
        pin $net m2 [expr {$x - 0.15}] 0 [expr {$x + 0.15}] 0.6
        column lower $net $x 0
    }
    column lower gaten $gaten_column [track_y upper gaten]
    column upper gaten $gaten_column [track_y lower gaten]

    column lower trk $trk_column [track_y upper trk]
    column upper trk $trk_column [track_y lower trk]
    column lower bot $bot_column [track_y upper bot]
    column upper bot $bot_column [track_y lower bot]

    # bot leaves straight up from the drain column of its n driver, past the
    # tie strip
    lassign [dict get $devices xbotbuf2_xn drain_column] bot_x bot_y
    riser bot $bot_x $bot_y $top
    pin bot m2 [expr {$bot_x - 0.15}] [expr {$top - 0.6}] [expr {$bot_x + 0.15}] $top

    # trk leaves above the long resistor of its guard delay, where the n row is
    # empty
    set trk_x [expr {[lindex $centres(upper) 0] - 1.5}]
    column upper trk $trk_x $top
    pin trk m2 [expr {$trk_x - 0.15}] [expr {$top - 0.6}] [expr {$trk_x + 0.15}] $top

    # vss shields, from the supply column to the last column of the tracks on
    # either side
    foreach channel {lower upper} {
        set rows [dict get $tracks $channel rows]
        set index [lsearch -exact $rows vss]
        if {$index < 0} {
            continue
        }
        set reach 0
        foreach row [lrange $rows [expr {$index - 1}] [expr {$index + 1}]] {
            foreach net $row {
                if {$net ne "vss" && [dict exists $columns [list $channel $net]]} {
                    set reach [tcl::mathfunc::max $reach {*}[dict get $columns [list $channel $net]]]
                }
            }
        }
        column $channel vss $vss_column $lower_strip
        dict lappend columns [list $channel vss] $reach
    }

    # tracks
    dict for {key xs} $columns {
        lassign $key channel net
        set xs [lsort -real $xs]
        set y [track_y $channel $net]
        rect m3 [expr {[lindex $xs 0] - 0.15}] [expr {$y - 0.15}] \
            [expr {[lindex $xs end] + 0.15}] [expr {$y + 0.15}] $net
    }

    draw::check clkgen {m1 m2 m3 m4 m5 m6 m7} {m1 m2 m3 m4 m5 m6 m7}
}

if {[catch {
    clkgen::draw
    select top cell
    puts "clkgen: [box values] um"
    save clkgen
    gds write clkgen.gds
} message]} {
    puts stderr "clkgen: $message"
    exit 1
}
quit -noprompt
