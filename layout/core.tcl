source [file join [file dirname [info script]] draw.tcl]

namespace eval bootswitch {
    namespace path ::draw

    # name model w l drain gate source, then how drain and source leave:
    # ch to a channel track, rail to the row's tie strip, out to the cell edge,
    # pin to the Metal4 column of the input pin
    variable lower_row {
        xtrk_n_load      nmos 1    1    vss        trk_n      vss        rail rail
        xtrk_n_r         nmos 0.15 4    trk_n_low  vdd        vss        ch   rail
        xtrk_n_n         nmos 0.15 0.13 trk_n      trk        trk_n_low  ch   ch
        xtrk_n_fast_n    nmos 0.3  0.13 trk_n_fast trk        vss        ch   rail
        xtrk_n_fast_hold nmos 1    0.5  vss        trk_n_fast vss        rail rail
        xreset           nmos 1    0.13 boot_bot   trk_n      vss        ch   rail
        xinput           nmos 0.15 5    in         gate       boot_bot   ch   ch
    }

    # upper row: the vdd well, the N devices on mid and boost_gate, the boot_top
    # well and the main switch, so that the nets that load the gate as it rises
    # (gate, mid, boost_gate) stay in one row and short
    variable upper_row {
        xtrk_n_p         pmos 0.5  0.13 trk_n      trk        vdd        ch   rail
        xtrk_n_fast_p    pmos 0.3  0.13 trk_n_fast trk        vdd        ch   rail
        xrelease_trk     pmos 0.6  0.13 release    trk        vdd        ch   rail
        xrelease_mid     pmos 0.6  0.13 boost_gate mid        release    ch   ch
        xmid_hold        pmos 1.5  0.5  vdd        mid        vdd        rail rail
        xclamp           pmos 0.3  0.13 mid        trk_n      vdd        ch   rail
        xfollow_trk      nmos 0.3  0.13 boost_gate trk        boot_bot   ch   ch
        xdischarge       nmos 0.5  0.13 mid        trk_n_fast boot_bot   ch   ch
        xprotect         nmos 0.5  0.13 gate       vdd        mid        ch   ch
        xfollow_gate     nmos 0.15 0.13 boost_gate gate       boot_bot   ch   ch
        xrelease         pmos 0.15 0.13 boost_gate gate       boot_top   ch   rail
        xboost           pmos 1    0.13 gate       boost_gate boot_top   ch   rail
        xcharge          pmos 0.3  0.13 boot_top   gate       vdd        rail ch
        xmain            nmos 1.5  0.13 in         gate       out        pin  out
    }

    # devices drawn mirrored, source on the left
    variable flipped {
        xtrk_n_r xtrk_n_n xtrk_n_fast_n xinput xrelease_trk xrelease_mid xclamp
        xprotect xfollow_gate
    }

    # Metal3 tracks, lowest first
    # vdd lies between trk and trk_n, and boot_bot, which xreset holds at the
    # track edge, between boost_gate and the mid and gate tracks. Beside them,
    # boost_gate added about 0.4 fF to mid and the gate, and it falls at the
    # track edge while they float, which pulls them below ground.
    # where a column rising from the lower row and one falling from the upper
    # row share an x, the rising one must end on the lower track
    variable tracks {
        {trk_n_low in}
        {trk}
        {vdd}
        {trk_n}
        {trk_n_fast}
        {release}
        {boost_gate}
        {boot_bot}
        {mid}
        {gate}
    }

    # gates tied to their row's rail on Metal1, contact away from the channel,
    # so that no vdd column runs beside the gate's
    variable gate_rail {xprotect}

    # gates joined on Metal1 below the row, with one column from the last
    variable gate_strip {xtrk_n_p xtrk_n_fast_p xrelease_trk}

    # channel columns set further out than the default 0.42 um from the gate
    # column, because Metal2 columns at minimum space couple about 0.22 fF/um
    # and a trk edge through them kicks trk_n, trk_n_fast, mid and the gate
    # past the rails
    # xtrk_n_fast_n's drain column lands on the trk_n_fast column that comes
    # down from xdischarge, clear of the trk columns
    variable column_offset {
        xtrk_n_n 1.0 xtrk_n_fast_n 1.975 xclamp 0.9 xdischarge 0.9 xrelease_mid 0.9
        xfollow_gate 0.9 xrelease 0.9 xboost 0.9
    }

    # extra space before a device, so that its columns clear or join the
    # columns that come down from the upper row
    variable spacing {xinput 5.885}

    # main switch with one diffusion contact a side and no Metal2 over it
    # Full contact rows with their Metal2 couple about 0.47 fF from in to out,
    # which steps the held value when the input moves in hold. One contact
    # keeps it under 0.05 fF and adds about 20 ohm a side. Both terminals leave
    # on Metal1 away from each other, the input by lead to its via stack.
    variable single_contact {xmain}
    variable lead 1.0

    variable track_base 3.6
    variable track_pitch 0.8
    variable lower_bottom 1.0
    variable row_gap 0.3

    # C_B and the pin columns left of the rows
    variable cap_size 14
    variable cap_bottom 0.6
    variable tap_column [expr {$cap_size + 2.0}]
    variable trk_column [expr {$cap_size + 2.8}]
    variable vdd_column [expr {$cap_size + 3.6}]
    variable rows_left [expr {$cap_size + 4.3}]

    variable columns {}
}

# one via from metal level to level + 1, centred on x y
proc bootswitch::via {level x y net {pad 0.4}} {
    set half [expr {$pad/2.0}]
    switch $level {
        1 {
            rect m1 [expr {$x - 0.11}] [expr {$y - 0.15}] [expr {$x + 0.11}] [expr {$y + 0.15}] $net
            rect m2 [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] [expr {$y + 0.15}] $net
            rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
        }
        5 {
            rect m5 [expr {$x - 0.41}] [expr {$y - 0.41}] [expr {$x + 0.41}] [expr {$y + 0.41}] $net
            rect m6 [expr {$x - 0.82}] [expr {$y - 0.82}] [expr {$x + 0.82}] [expr {$y + 0.82}] $net
            rect via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
        }
        default {
            set upper [expr {$level + 1}]
            rect m$level [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}] $net
            rect m$upper [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}] $net
            rect via$level [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
        }
    }
}

# via2 onto a track: Metal2 stays at the column width
proc bootswitch::track_via {x y net} {
    rect m2 [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] [expr {$y + 0.15}] $net
    rect m3 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}] $net
    rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc bootswitch::stack {x y lower upper net} {
    for {set level $lower} {$level < $upper} {incr level} {
        via $level $x $y $net
    }
}

proc bootswitch::track_y {net} {
    variable tracks
    variable track_base
    variable track_pitch
    set index 0
    foreach row $tracks {
        if {$net in $row} {
            return [expr {$track_base + $index*$track_pitch}]
        }
        incr index
    }
    error "no track for $net"
}

proc bootswitch::top_track {} {
    variable tracks
    variable track_base
    variable track_pitch
    return [expr {$track_base + ([llength $tracks] - 1)*$track_pitch}]
}

# a Metal2 column from y up or down to the net's track
proc bootswitch::column {net x from} {
    variable columns
    set y [track_y $net]
    set reach [expr {$y > $from ? $y + 0.15 : $y - 0.15}]
    rect m2 [expr {$x - 0.1}] $from [expr {$x + 0.1}] $reach $net
    track_via $x $y $net
    dict lappend columns $net $x
}

# generator options, with the gate contact toward the channel
proc bootswitch::options {w l facing} {
    set options [list w $w l $l nf 1 viagate 0]
    if {$facing eq "up"} {
        lappend options topc 1 botc 0
    } else {
        lappend options topc 0 botc 1
    }
    if {$l > 1} {
        # a full-length gate contact row sits too close to the dogbone contacts
        lappend options polycov 50
    }
    return $options
}

# measure a device as generated, before it is placed
proc bootswitch::generate {name model w l facing droute sroute} {
    variable gate_rail
    variable single_contact
    if {$name in $gate_rail} {
        set facing [expr {$facing eq "up" ? "down" : "up"}]
    }
    set options [options $w $l $facing]
    if {$droute eq "rail"} {
        lappend options viadrn 0
    }
    if {$sroute eq "rail"} {
        lappend options viasrc 0
    }
    if {$name in $single_contact} {
        lappend options viadrn 0 viasrc 0 diffcov 20
    }
    box values 0 0 0 0
    magic::gencell sg13g2::sg13_lv_$model $name {*}$options
    select cell $name
    return [box values]
}

proc bootswitch::label_at {name terminal} {
    findlabel $name/$terminal
    lassign [box values] x y
    return [list $x $y]
}

proc bootswitch::column_offset {name} {
    variable column_offset
    if {[dict exists $column_offset $name]} {
        return [dict get $column_offset $name]
    }
    return 0.42
}

# left and right reach of a device from its centre, for the row spacing
proc bootswitch::reach {name model w l droute sroute width} {
    variable lead
    set half [expr {$width/2.0}]
    set diffusion [expr {$model eq "pmos" ? $half - 0.31 : $half}]
    set contact [expr {$diffusion - 0.15}]
    set column [expr {max($contact, [column_offset $name]) + 0.1}]
    set pin [expr {$contact + $lead + 0.2}]
    set reaches {}
    foreach route [list $droute $sroute] {
        switch $route {
            ch {lappend reaches [expr {max($diffusion, $column)}]}
            pin {lappend reaches [expr {max($diffusion, $pin)}]}
            default {lappend reaches $diffusion}
        }
    }
    return $reaches
}

# one row of devices, left to right from x, bbox edge at y (bottom)
proc bootswitch::draw_row {row x y facing} {
    variable row_gap
    variable flipped
    variable spacing
    set placed {}
    set previous_model ""
    set previous_well ""
    foreach {name model w l drain gate source droute sroute} $row {
        lassign [generate $name $model $w $l $facing $droute $sroute] bx0 by0 bx1 by1
        set width [expr {$bx1 - $bx0}]
        lassign [reach $name $model $w $l $droute $sroute $width] left right
        if {$name in $flipped} {
            select cell $name
            sideways
            lassign [list $right $left] left right
        }
        set well ""
        if {$model eq "pmos"} {
            set well [expr {"boot_top" in [list $drain $source] ? "boot_top" : "vdd"}]
        }
        set gap $row_gap
        if {$previous_model ne "" && $well ne $previous_well} {
            # a new well, or an N+ device beside one
            set gap [expr {$well ne "" && $previous_well ne "" ? 2.45 : 0.7}]
        }
        if {[dict exists $spacing $name]} {
            set gap [expr {$gap + [dict get $spacing $name]}]
        }
        if {$previous_model eq ""} {
            set centre [expr {$x + $left}]
        } else {
            set centre [expr {$x + $gap + $left}]
        }
        select cell $name
        move to [snap [expr {$centre - $width/2.0}]]um [snap $y]um
        set x [expr {$centre + $right}]
        lappend placed $name $model $w $l $drain $gate $source $droute $sroute $centre $well
        set previous_model $model
        set previous_well $well
    }
    return $placed
}

# wire a placed row: gates and channel terminals to tracks, rails to the tie strip
proc bootswitch::wire_row {placed facing rail_y rail_net} {
    variable right_edge
    variable gate_rail
    variable gate_strip
    variable single_contact
    variable lead
    variable columns
    variable pin_column
    set toward [expr {$facing eq "up" ? 1 : -1}]
    set strip_xs {}
    foreach {name model w l drain gate source droute sroute centre well} $placed {
        # gate: Metal1 out of the contact to a via, then a column
        lassign [label_at $name G] gx gy
        set patch [expr {-$toward*0.4}]
        if {$name in $gate_rail} {
            if {$gate ne $rail_net} {
                error "$name gate is $gate, not $rail_net"
            }
            rect m1 [expr {$gx - 0.1}] $gy [expr {$gx + 0.1}] $rail_y $gate
            set patch [expr {$toward*0.4}]
        } elseif {$name in $gate_strip && $name ne [lindex $gate_strip end]} {
            set vy [expr {$gy + $toward*0.2}]
            rect m1 [expr {$gx - 0.1}] $gy [expr {$gx + 0.1}] [expr {$vy + $toward*0.15}] $gate
            lappend strip_xs $gx
        } else {
            set vy [expr {$gy + $toward*0.2}]
            rect m1 [expr {$gx - 0.1}] $gy [expr {$gx + 0.1}] [expr {$vy + $toward*0.15}] $gate
            via 1 $gx $vy $gate
            column $gate $gx [expr {$vy - $toward*0.15}]
            if {$name eq [lindex $gate_strip end]} {
                set strip_end [list $gx $vy $gate]
            }
        }

        foreach terminal {D S} net [list $drain $source] route [list $droute $sroute] {
            lassign [label_at $name $terminal] tx ty
            set side [expr {$tx < $centre ? -1 : 1}]
            set pad [expr {max(0.145, ($w - 0.27)/2.0)}]
            switch $route {
                rail {
                    set rail_net_here [expr {$well eq "boot_top" ? "boot_top" : $rail_net}]
                    if {$net ne $rail_net_here} {
                        error "$name $terminal is $net, not $rail_net_here"
                    }
                    rect m1 [expr {$tx - 0.13}] $ty [expr {$tx + 0.13}] $rail_y $net
                }
                ch {
                    set x [expr {$centre + $side*max(abs($tx - $centre), [column_offset $name])}]
                    rect m2 [expr {$tx - 0.1}] [expr {$ty - $pad}] [expr {$tx + 0.1}] [expr {$ty + $pad}] $net
                    rect m2 $tx [expr {$ty - 0.145}] $x [expr {$ty + 0.145}] $net
                    column $net $x [expr {$ty - $toward*0.145}]
                    # the contact's own Metal1 is under the minimum area
                    rect m1 [expr {$tx - 0.13}] [expr {$ty + $patch}] [expr {$tx + 0.13}] $ty $net
                }
                pin {
                    if {$name ni $single_contact} {
                        error "$name $terminal leaves on Metal1, but has Metal2 over its contacts"
                    }
                    set x [expr {$tx + $side*$lead}]
                    rect m1 $tx [expr {$ty - 0.13}] $x [expr {$ty + 0.13}] $net
                    via 1 $x $ty $net
                    stack $x $ty 2 4 $net
                    dict lappend columns $net $x
                    set pin_column $x
                }
                out {
                    if {$name in $single_contact} {
                        rect m1 $tx [expr {$ty - 0.2}] $right_edge [expr {$ty + 0.2}] $net
                        pin out m1 [expr {$right_edge - 0.5}] [expr {$ty - 0.2}] $right_edge [expr {$ty + 0.2}]
                    } else {
                        rect m2 [expr {$tx - 0.1}] [expr {$ty - $pad}] [expr {$tx + 0.1}] [expr {$ty + $pad}] $net
                        rect m2 $tx [expr {$ty - 0.2}] $right_edge [expr {$ty + 0.2}] $net
                        pin out m2 [expr {$right_edge - 0.5}] [expr {$ty - 0.2}] $right_edge [expr {$ty + 0.2}]
                    }
                }
            }
        }
    }

    if {[info exists strip_end]} {
        lassign $strip_end x y net
        foreach gx $strip_xs {
            rect m1 $gx [expr {$y - 0.15}] $x [expr {$y + 0.15}] $net
        }
    }
}

# tie strips along a row
proc bootswitch::tie {x0 x1 y} {
    lappend draw::shapes [list m1 vss {*}[draw::tie $x0 [expr {$y - 0.08}] $x1 [expr {$y + 0.08}]]]
}

proc bootswitch::well_tie {x0 x1 y net} {
    lappend draw::shapes [list m1 $net {*}[draw::well_tie $x0 [expr {$y - 0.08}] $x1 [expr {$y + 0.08}]]]
}

proc bootswitch::draw {} {
    variable lower_row
    variable upper_row
    variable tracks
    variable lower_bottom
    variable cap_size
    variable cap_bottom
    variable tap_column
    variable trk_column
    variable vdd_column
    variable rows_left
    variable gate_rail
    variable columns [dict create]
    variable right_edge
    variable pin_column ""

    draw::empty bootswitch

    # rows
    set upper_bottom [expr {[top_track] + 0.75}]
    set upper [draw_row $upper_row $rows_left $upper_bottom down]
    set lower [draw_row $lower_row $rows_left $lower_bottom up]

    # extents of the rows and wells
    set right_edge 0
    set upper_top 0
    foreach placed [list $lower $upper] {
        foreach {name model w l drain gate source droute sroute centre well} $placed {
            select cell $name
            lassign [box values] bx0 by0 bx1 by1
            set right_edge [expr {max($right_edge, $bx1)}]
            if {$well ne ""} {
                lassign [label_at $name D] tx ty
                set upper_top [expr {max($upper_top, $ty + max($w/2.0, 0.15))}]
                if {![info exists well_left($well)]} {
                    set well_left($well) $bx0
                    set well_bottom($well) [expr {$ty - max($w/2.0, 0.15) - 0.31}]
                }
                set well_right($well) $bx1
                set well_bottom($well) [expr {min($well_bottom($well), $ty - max($w/2.0, 0.15) - 0.31)}]
            }
        }
    }
    set right_edge [expr {$right_edge + 0.5}]
    set well_tie_y [expr {$upper_top + 0.65}]

    # ties
    set tie_y 0.45
    tie [expr {$tap_column - 0.2}] [expr {$right_edge - 0.3}] $tie_y
    foreach well {vdd boot_top} {
        rect nwell $well_left($well) $well_bottom($well) $well_right($well) [expr {$well_tie_y + 0.45}]
        well_tie [expr {$well_left($well) + 0.45}] [expr {$well_right($well) - 0.45}] $well_tie_y $well
    }
    foreach {name model w l drain gate source droute sroute centre well} $upper {
        if {$name in $gate_rail} {
            lassign [label_at $name G] gx gy
            rect m1 [expr {$well_right(vdd) - 0.5}] [expr {$well_tie_y - 0.13}] [expr {$gx + 0.1}] [expr {$well_tie_y + 0.13}] vdd
        }
    }

    # wiring of the rows
    wire_row $lower up $tie_y vss
    wire_row $upper down $well_tie_y vdd

    # bootstrap capacitor, lower plate out on a Metal5 tab
    box values 0 ${cap_bottom}um 0 ${cap_bottom}um
    magic::gencell sg13g2::cap_cmim xcb w $cap_size l $cap_size
    select cell xcb
    lassign [box values] cx0 cy0 cx1 cy1
    set plate_top [expr {($cy0 + $cy1)/2.0 + $cap_size/2.0 - 0.2}]
    set boot_bot_y [track_y boot_bot]
    set tab_x [expr {$cx1 + 0.7}]
    rect m5 [expr {$cx1 - 0.5}] [expr {$boot_bot_y - 0.3}] [expr {$tab_x + 0.2}] [expr {$boot_bot_y + 0.3}] boot_bot
    stack $tab_x $boot_bot_y 3 5 boot_bot
    dict lappend columns boot_bot $tab_x

    # top plate over to the boot_top well on TopMetal1
    set stack_x [expr {$well_left(boot_top) + 1.0}]
    stack $stack_x $well_tie_y 1 6 boot_top
    set strap_top [expr {$well_tie_y + 0.82}]
    set strap_bottom [expr {min($strap_top - 1.64, $plate_top - 0.6)}]
    rect m6 [expr {($cx0 + $cx1)/2.0}] $strap_bottom [expr {$stack_x + 0.82}] $strap_top boot_top

    # the lower plate continues under the strap, so that part of the strap's
    # capacitance is across C_B rather than to the substrate
    rect m5 [expr {$cx1 - 0.5}] [expr {$strap_bottom - 0.3}] [expr {$stack_x - 1.2}] [expr {$strap_top + 0.3}] boot_bot

    # pins at the bottom edge, trk and vdd up to the channel
    set top [expr {$strap_top + 0.2}]
    pin vss m2 [expr {$tap_column - 0.15}] 0 [expr {$tap_column + 0.15}] 0.7
    via 1 $tap_column $tie_y vss
    pin trk m2 [expr {$trk_column - 0.15}] 0 [expr {$trk_column + 0.15}] 0.6
    column trk $trk_column 0.6
    pin vdd m2 [expr {$vdd_column - 0.15}] 0 [expr {$vdd_column + 0.15}] 0.6
    column vdd $vdd_column 0.6
    rect m2 [expr {$vdd_column - 0.1}] [track_y vdd] [expr {$vdd_column + 0.1}] $well_tie_y vdd
    via 1 $vdd_column $well_tie_y vdd
    rect m1 [expr {$vdd_column - 0.11}] [expr {$well_tie_y - 0.13}] \
        [expr {$well_left(vdd) + 0.5}] [expr {$well_tie_y + 0.13}] vdd

    # input on Metal4 from its track past the main switch to the top edge
    if {$pin_column eq ""} {
        error "no device leaves on the input pin column"
    }
    set in_y [track_y in]
    via 3 $pin_column $in_y in 0.3
    rect m4 [expr {$pin_column - 0.2}] $in_y [expr {$pin_column + 0.2}] $top in
    pin in m4 [expr {$pin_column - 0.2}] [expr {$top - 0.6}] [expr {$pin_column + 0.2}] $top

    # tracks
    dict for {net xs} $columns {
        set xs [lsort -real $xs]
        set y [track_y $net]
        rect m3 [expr {[lindex $xs 0] - 0.15}] [expr {$y - 0.15}] \
            [expr {[lindex $xs end] + 0.15}] [expr {$y + 0.15}] $net
    }

    draw::check bootswitch {m2 m3 m4} {m2}
    save bootswitch
    return
}

namespace eval core {
    namespace path ::draw

    # hold-capacitor units, 2 rows by 4 columns
    variable unit 16.28
    variable plate 17.48
    variable pitch 18.48
    variable channel 1.8
    variable row [expr {1.8 + 17.48/2.0}]

    # top plates on TopMetal2 strips, P above and N below each row centre
    variable strip_offset 2.5
    variable strip_width 2.5

    # lower plates on Metal4 buses in the channel, P above and N below
    variable bus_offset 0.6
    variable bus_width 0.6
    variable tab_shift 3.0
    variable tab_width 1.0

    # columns beside the array, as distances from the centre line
    variable edge_bus 37.46
    variable edge_join 38.75
    variable shield_inner 41.5
    variable shield_outer 43.5
    variable switch_inner 45.0

    # rows below the array
    variable lower_y -20.6
    variable switch_u 2.0
    variable switch_y -23.0
    variable vss_y -25.2
    variable trk_y -26.6
    variable vdd_y -27.8
    variable ring_y -29.0
    variable switch_bottom -23.5
}

# drawing helpers, all in um

# side is -1 for the P half on the left and +1 for the N half, u runs outward
proc core::srect {side layer u0 y0 u1 y1} {
    rect $layer [expr {$side*$u0}] $y0 [expr {$side*$u1}] $y1
}

# one via level centred on x y, with its metal pads
proc core::via {level x y {width 0.2} {height 0.2} {margin 0.1}} {
    set half_w [expr {$width/2.0}]
    set half_h [expr {$height/2.0}]
    switch $level {
        5 {
            set half_w [expr {max($half_w, 0.31)}]
            set half_h [expr {max($half_h, 0.31)}]
            set pad_w [expr {max($half_w + 0.32, 0.82)}]
            set pad_h [expr {max($half_h + 0.32, 0.82)}]
            rect m6 [expr {$x - $pad_w}] [expr {$y - $pad_h}] [expr {$x + $pad_w}] [expr {$y + $pad_h}]
        }
        6 {
            set half_w [expr {max($half_w, 0.95)}]
            set half_h [expr {max($half_h, 0.95)}]
            rect m6 [expr {$x - 1.0}] [expr {$y - 1.0}] [expr {$x + 1.0}] [expr {$y + 1.0}]
            rect m7 [expr {$x - 1.0}] [expr {$y - 1.0}] [expr {$x + 1.0}] [expr {$y + 1.0}]
        }
        default {
            foreach metal [list m$level m[expr {$level + 1}]] {
                rect $metal [expr {$x - $half_w - $margin}] [expr {$y - $half_h - $margin}] \
                    [expr {$x + $half_w + $margin}] [expr {$y + $half_h + $margin}]
            }
        }
    }
    rect via$level [expr {$x - $half_w}] [expr {$y - $half_h}] [expr {$x + $half_w}] [expr {$y + $half_h}]
}

# vias from metal lower up to metal upper
proc core::stack {x y lower upper} {
    for {set level $lower} {$level < $upper} {incr level} {
        via $level $x $y
    }
}

# unit centres of the P half, the N half is its mirror
proc core::half_units {} {
    variable pitch
    variable row
    return [list \
        [expr {1.5*$pitch}] $row [expr {-0.5*$pitch}] $row \
        [expr {0.5*$pitch}] [expr {-$row}] [expr {-1.5*$pitch}] [expr {-$row}]]
}

# hold capacitors
# P N P N over N P N P: the mirror about the centre line maps every P unit onto
# an N unit, so both halves see the same neighbours
proc core::draw_array {} {
    variable unit
    variable plate
    variable channel
    variable strip_offset
    variable bus_offset
    variable bus_width
    variable tab_shift
    variable tab_width

    set half [expr {$plate/2.0}]
    foreach {side name} {-1 p 1 n} {
        set track [expr {-$side*$bus_offset}]
        set strip [expr {-$side*$strip_offset}]
        set count 0
        foreach {u y} [half_units] {
            incr count
            set x [expr {$side*$u}]
            set corner_x [snap [expr {$x - $half}]]
            set corner_y [snap [expr {$y - $half}]]
            box values ${corner_x}um ${corner_y}um ${corner_x}um ${corner_y}um
            magic::gencell sg13g2::cap_cmim xch$name$count w $unit l $unit

            # lower plate tab into the channel, down to its own bus
            set edge [expr {$y > 0 ? $channel + 0.3 : -$channel - 0.3}]
            set reach [expr {$track + ($y > 0 ? -1 : 1)*$bus_width/2.0}]
            set tab [expr {$u - $tab_shift}]
            srect $side m5 [expr {$tab - $tab_width/2.0}] $edge [expr {$tab + $tab_width/2.0}] $reach
            via 4 [expr {$side*$tab}] $track 0.5 0.5 0.05

            # top plate up to its strip
            via 6 $x [expr {$y + $strip}] 1.9 1.9
        }
    }
}

# strips and buses leave the array on their own half
proc core::draw_array_routes {} {
    variable pitch
    variable row
    variable strip_offset
    variable strip_width
    variable bus_offset
    variable bus_width
    variable tab_shift
    variable tab_width
    variable edge_bus
    variable edge_join

    foreach side {-1 1} {
        set track [expr {-$side*$bus_offset}]
        set strip [expr {-$side*$strip_offset}]
        set inner [expr {-1.5*$pitch - $tab_shift - $tab_width/2.0}]
        srect $side m4 $inner [expr {$track - $bus_width/2.0}] \
            [expr {$edge_bus + $bus_width/2.0}] [expr {$track + $bus_width/2.0}]
        foreach {y start} [list $row [expr {-0.5*$pitch - 1.0}] [expr {-$row}] [expr {-1.5*$pitch - 1.0}]] {
            srect $side m7 $start [expr {$y + $strip - $strip_width/2.0}] \
                [expr {$edge_join + $strip_width/2.0}] [expr {$y + $strip + $strip_width/2.0}]
        }
    }
}

# bottom-plate switches below the array, mirrored about the centre line
proc core::draw_bottom_switches {} {
    variable bus_offset
    variable bus_width
    variable edge_bus
    variable switch_u
    variable switch_y
    variable lower_y
    variable vss_y

    foreach {side name} {-1 p 1 n} {
        set track [expr {-$side*$bus_offset}]
        set x [expr {$side*$switch_u}]
        set corner_x [snap [expr {$x - 0.915}]]
        set corner_y [snap [expr {$switch_y - 1.275}]]
        box values ${corner_x}um ${corner_y}um ${corner_x}um ${corner_y}um
        magic::gencell sg13g2::sg13_lv_nmos xbot$name w 2.0 l 0.13 nf 3 botc 0 viagate 0
        if {$side < 0} {
            select cell xbot$name
            sideways
        }

        # drains D0 D2 up to the lower-plate bus
        set drain_y [expr {$switch_y + 0.5}]
        foreach offset {-0.765 0.255} {
            via 2 [expr {$side*($switch_u + $offset)}] $drain_y 0.2 0.2 0.05
        }
        srect $side m3 [expr {$switch_u - 0.915}] [expr {$drain_y - 0.15}] \
            [expr {$switch_u + 0.405}] [expr {$drain_y + 0.15}]
        set riser [expr {$switch_u - 0.765}]
        srect $side m3 [expr {$riser - 0.15}] [expr {$drain_y - 0.15}] \
            [expr {$riser + 0.15}] [expr {$lower_y + 0.15}]
        via 3 [expr {$side*$riser}] $lower_y
        srect $side m4 [expr {$riser - 0.2}] [expr {$lower_y - $bus_width/2.0}] \
            [expr {$edge_bus + $bus_width/2.0}] [expr {$lower_y + $bus_width/2.0}]
        srect $side m4 [expr {$edge_bus - $bus_width/2.0}] [expr {$lower_y - $bus_width/2.0}] \
            [expr {$edge_bus + $bus_width/2.0}] [expr {$track + $bus_width/2.0}]

        # sources S1 S2 down to the vss row
        set source_y [expr {$switch_y - 0.6}]
        foreach offset {-0.255 0.765} {
            via 2 [expr {$side*($switch_u + $offset)}] $source_y 0.2 0.2 0.05
        }
        srect $side m3 [expr {$switch_u - 0.405}] [expr {$source_y - 0.15}] \
            [expr {$switch_u + 0.915}] [expr {$source_y + 0.15}]
        set strap [expr {$switch_u + 0.765}]
        srect $side m3 [expr {$strap - 0.15}] [expr {$source_y + 0.15}] \
            [expr {$strap + 0.15}] $vss_y
        stack [expr {$side*$strap}] $vss_y 1 3
    }

    # one gate line over the top contacts of both devices
    set gate_y [expr {$switch_y + 1.125}]
    rect m1 [expr {-$switch_u - 0.64}] [expr {$gate_y - 0.08}] \
        [expr {$switch_u + 0.64}] [expr {$gate_y + 0.08}]
}

# a pin of the placed switch in half coordinates: u0 y0 u1 y1 level
# the left instance keeps the drawn orientation and the right one is mirrored,
# so both keep C_B on the side away from the array
proc core::placed_pin {pins name} {
    variable switch_inner
    variable switch_bottom
    lassign [dict get $pins bbox] bx0 by0 bx1 by1
    lassign [dict get $pins $name] area layer
    lassign $area px0 py0 px1 py1
    return [list \
        [expr {$switch_inner + $bx1 - $px1}] [expr {$switch_bottom + $py0 - $by0}] \
        [expr {$switch_inner + $bx1 - $px0}] [expr {$switch_bottom + $py1 - $by0}] \
        [metal_level $layer]]
}

# bootstrapped switches, vss shields, and their wiring to the array and the rows
proc core::draw_switches {pins} {
    variable switch_inner
    variable switch_bottom
    variable edge_join
    variable strip_width
    variable strip_offset
    variable row
    variable shield_inner
    variable shield_outer
    variable vss_y
    variable trk_y
    variable vdd_y

    lassign [dict get $pins bbox] bx0 by0 bx1 by1
    set width [expr {$bx1 - $bx0}]
    set height [expr {$by1 - $by0}]
    set top [expr {max($row + 8.74, $switch_bottom + $height)}]

    foreach {side name input output} {-1 p inp outp 1 n inn outn} {
        set corner_x [snap [expr {$side < 0 ? -$switch_inner - $width : $switch_inner}]]
        box values ${corner_x}um ${switch_bottom}um ${corner_x}um ${switch_bottom}um
        getcell bootswitch
        identify xsw$name
        if {$side > 0} {
            select cell xsw$name
            sideways
        }

        # hold node: Metal2 out of the switch, then up to the TopMetal2 join
        lassign [placed_pin $pins out] u0 y0 u1 y1 level
        set u [expr {($u0 + $u1)/2.0}]
        set y [expr {($y0 + $y1)/2.0}]
        if {$level != 2} {
            stack [expr {$side*$u}] $y [expr {min($level, 2)}] [expr {max($level, 2)}]
        }
        srect $side m2 $edge_join [expr {$y - 0.2}] $u [expr {$y + 0.2}]
        stack [expr {$side*$edge_join}] $y 2 7
        set strip [expr {-$side*$strip_offset}]
        set join_bottom [expr {min(-$row + $strip, $y) - $strip_width/2.0}]
        set join_top [expr {max($row + $strip, $y) + $strip_width/2.0}]
        srect $side m7 [expr {$edge_join - $strip_width/2.0}] $join_bottom \
            [expr {$edge_join + $strip_width/2.0}] $join_top
        pin $output m7 [expr {$side*($edge_join - 1.0)}] [expr {$join_top - 2.0}] \
            [expr {$side*($edge_join + 1.0)}] [expr {$join_top - 1.0}]

        # input pad over the switch's own pin
        lassign [placed_pin $pins in] u0 y0 u1 y1 level
        pin $input metal$level [expr {$side*$u0}] $y0 [expr {$side*$u1}] $y1

        # supply and phase down to their rows on Metal2 risers
        foreach {net row_y} [list vdd $vdd_y trk $trk_y vss $vss_y] {
            lassign [placed_pin $pins $net] u0 y0 u1 y1 level
            set u [expr {($u0 + $u1)/2.0}]
            set y [expr {($y0 + $y1)/2.0}]
            if {$level != 2} {
                stack [expr {$side*$u}] $y [expr {min($level, 2)}] [expr {max($level, 2)}]
            }
            srect $side m2 [expr {$u - 0.15}] $row_y [expr {$u + 0.15}] $y
            via 2 [expr {$side*$u}] $row_y
        }

        # vss shield on Metal5 and TopMetal1 between switch and array
        set shield_top [expr {$top - 1.0}]
        srect $side m5 $shield_inner $vss_y $shield_outer $shield_top
        srect $side m6 $shield_inner [expr {$vss_y + 1.0}] $shield_outer $shield_top
        set middle [expr {($shield_inner + $shield_outer)/2.0}]
        for {set y [expr {$vss_y + 2.0}]} {$y < $shield_top - 1.0} {set y [expr {$y + 6.0}]} {
            via 5 [expr {$side*$middle}] $y 0.62 1.0
        }
        stack [expr {$side*$middle}] $vss_y 1 5
    }
    return [list [expr {$switch_inner + $width}] $top]
}

# rows for vss, trk and vdd below everything, a substrate ring around it
proc core::draw_rows {outer top} {
    variable switch_y
    variable switch_u
    variable vss_y
    variable trk_y
    variable vdd_y
    variable ring_y

    set edge [expr {$outer + 1.5}]
    set ring_top [expr {$top + 1.5}]
    rect m3 -$edge [expr {$vss_y - 0.15}] $edge [expr {$vss_y + 0.15}]
    rect m3 -$edge [expr {$trk_y - 0.2}] $edge [expr {$trk_y + 0.2}]
    rect m3 -$edge [expr {$vdd_y - 0.3}] $edge [expr {$vdd_y + 0.3}]

    tie -$edge [expr {$vss_y - 0.08}] $edge [expr {$vss_y + 0.08}]
    tie -$edge [expr {$ring_y - 0.08}] $edge [expr {$ring_y + 0.08}]
    tie -$edge [expr {$ring_top - 0.08}] $edge [expr {$ring_top + 0.08}]
    foreach x [list -$edge $edge] {
        tie [expr {$x - 0.08}] $ring_y [expr {$x + 0.08}] $ring_top
    }

    # bot from the gate line to a pad at the bottom edge
    set gate_y [expr {$switch_y + 1.125}]
    via 1 0 $gate_y
    set pad_y [expr {$vdd_y - 0.9}]
    rect m2 -0.15 $pad_y 0.15 $gate_y
    pin bot m2 -0.3 [expr {$pad_y - 0.3}] 0.3 $pad_y

    pin vss m3 [expr {-$edge + 0.5}] [expr {$vss_y - 0.15}] [expr {-$edge + 1.5}] [expr {$vss_y + 0.15}]
    pin trk m3 [expr {-$edge + 0.5}] [expr {$trk_y - 0.2}] [expr {-$edge + 1.5}] [expr {$trk_y + 0.2}]
    pin vdd m3 [expr {-$edge + 0.5}] [expr {$vdd_y - 0.3}] [expr {-$edge + 1.5}] [expr {$vdd_y + 0.3}]
}

if {[catch {
    bootswitch::draw
    set pins [draw::cell_pins bootswitch {vdd vss trk in out}]

    load core
    core::draw_array
    core::draw_array_routes
    core::draw_bottom_switches
    lassign [core::draw_switches $pins] outer top
    core::draw_rows $outer $top

    select top cell
    puts "core: [box values] um"
    save core
    gds write core.gds
} message]} {
    puts stderr "core: $message"
    exit 1
}
quit -noprompt
