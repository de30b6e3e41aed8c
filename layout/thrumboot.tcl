source [file join [file dirname [info script]] draw.tcl]

namespace eval macro {
    namespace path ::draw

    # core bottom to clkgen top, holding the trk run and its shield
    variable gap 3.0
    variable trk_height 1.0
    variable shield_height 2.4

    # spines left of both children: trk, then vss, then vdd outward
    variable spine_clearance 1.5
    variable spine_pitch 2.0
    variable supply_width 1.0
    variable phase_width 0.4

    # child bbox to the macro edge at the top and bottom pins, and the least
    # pitch of the pins on the bottom edge
    variable margin 1.0
    variable pin_pitch 6.0

    # a pad of the interface must lie this close to its edge of the child
    variable edge_tolerance 1.0
}

# a pin of a placed child in macro um: x0 y0 x1 y1 level
# the routes start from the label's box, so a label must cover its pad
proc macro::pin_box {pins name dx dy} {
    lassign [dict get $pins $name] area layer
    lassign $area x0 y0 x1 y1
    if {$x1 - $x0 < 0.2 || $y1 - $y0 < 0.2} {
        error "pin $name is labelled on [format "%.3f by %.3f" [expr {$x1 - $x0}] [expr {$y1 - $y0}]] um, not on a pad"
    }
    return [list [expr {$x0 + $dx}] [expr {$y0 + $dy}] [expr {$x1 + $dx}] [expr {$y1 + $dy}] \
        [metal_level $layer]]
}

proc macro::width {box} {
    lassign $box x0 y0 x1 y1
    return [expr {$x1 - $x0}]
}

proc macro::centre {box} {
    lassign $box x0 y0 x1 y1
    return [list [expr {($x0 + $x1)/2.0}] [expr {($y0 + $y1)/2.0}]]
}

# the placed bbox of a child
proc macro::bbox {pins dx dy} {
    lassign [dict get $pins bbox] x0 y0 x1 y1
    return [list [expr {$x0 + $dx}] [expr {$y0 + $dy}] [expr {$x1 + $dx}] [expr {$y1 + $dy}]]
}

# place a child with its own origin at dx dy
proc macro::place {cell instance pins dx dy} {
    lassign [dict get $pins bbox] x0 y0
    set x [snap [expr {$x0 + $dx}]]
    set y [snap [expr {$y0 + $dy}]]
    box values ${x}um ${y}um ${x}um ${y}um
    getcell $cell
    identify $instance
    select cell $instance
    lassign [box values] px py
    if {abs($px - $x) > 0.001 || abs($py - $y) > 0.001} {
        error "$instance placed at $px $py, not at $x $y"
    }
    select clear
}

proc macro::hwire {layer y x0 x1 width} {
    set half [expr {$width/2.0}]
    rect $layer $x0 [expr {$y - $half}] $x1 [expr {$y + $half}]
}

proc macro::vwire {layer x y0 y1 width} {
    set half [expr {$width/2.0}]
    rect $layer [expr {$x - $half}] $y0 [expr {$x + $half}] $y1
}

# via2 with its Metal2 and Metal3 pads
proc macro::via2 {x y {pad 0.4}} {
    set half [expr {$pad/2.0}]
    rect m2 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    rect m3 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# a port of the macro, with its direction and use for the LEF
proc macro::edge_pin {name layer x0 y0 x1 y1 direction use} {
    pin $name $layer $x0 $y0 $x1 $y1
    port class $direction
    port use $use
}

# the interface that the routing relies on, with the failing pin named
proc macro::check_interface {clkgen} {
    variable edge_tolerance
    lassign [dict get $clkgen bbox] x0 y0 x1 y1
    foreach {name level edge} {trk 2 top bot 2 top clk 2 bottom en 2 bottom vdd 3 left vss 3 left} {
        lassign [pin_box $clkgen $name 0 0] px0 py0 px1 py1 pin_level
        if {$pin_level != $level} {
            error "clkgen pin $name is on metal$pin_level, not on metal$level"
        }
        set distance [dict get [list top [expr {$y1 - $py1}] bottom [expr {$py0 - $y0}] \
            left [expr {$px0 - $x0}]] $edge]
        if {$distance > $edge_tolerance} {
            error "clkgen pin $name is [format %.3f $distance] um from the $edge edge"
        }
    }
    lassign [centre [lrange [pin_box $clkgen trk 0 0] 0 3]] trk_x
    lassign [centre [lrange [pin_box $clkgen bot 0 0] 0 3]] bot_x
    if {$bot_x - $trk_x < 4.0} {
        error "clkgen pin trk is [format %.3f [expr {$bot_x - $trk_x}]] um left of bot, not at least 4 um"
    }
}

proc macro::check_core {core} {
    foreach {name level} {vdd 3 vss 3 trk 3 bot 2 inp 4 inn 4 outp 7 outn 7} {
        set pin_level [lindex [pin_box $core $name 0 0] 4]
        if {$pin_level != $level} {
            error "core pin $name is on metal$pin_level, not on metal$level"
        }
    }
}

proc macro::draw {} {
    variable gap
    variable trk_height
    variable shield_height
    variable spine_clearance
    variable spine_pitch
    variable supply_width
    variable phase_width
    variable margin
    variable pin_pitch

    set core [cell_pins core {vdd vss trk bot inp inn outp outn}]
    set clkgen [cell_pins clkgen {vdd vss en clk trk bot}]
    check_core $core
    check_interface $clkgen

    # floorplan: core at the origin, clkgen below it with the bot pads aligned
    lassign [dict get $core bbox] core_x0 core_y0 core_x1 core_y1
    lassign [dict get $clkgen bbox] clk_x0 clk_y0 clk_x1 clk_y1
    lassign [centre [lrange [pin_box $core bot 0 0] 0 3]] bot_x
    lassign [centre [lrange [pin_box $clkgen bot 0 0] 0 3]] clk_bot_x
    set dx [snap [expr {$bot_x - $clk_bot_x}]]
    set dy [snap [expr {$core_y0 - $gap - $clk_y1}]]

    empty thrumboot
    place core xcore $core 0 0
    place clkgen xclk $clkgen $dx $dy
    lassign [bbox $clkgen $dx $dy] clk_x0 clk_y0 clk_x1 clk_y1

    set left [expr {min($core_x0, $clk_x0)}]
    set trk_x [expr {$left - $spine_clearance}]
    set vss_x [expr {$trk_x - $spine_pitch}]
    set vdd_x [expr {$vss_x - $spine_pitch}]
    set bottom [expr {$clk_y0 - $margin}]
    set top [expr {$core_y1 + $margin}]
    set trk_y [expr {$clk_y1 + $trk_height}]
    set shield_y [expr {$clk_y1 + $shield_height}]

    # bot straight up from clkgen to the core
    set core_bot [pin_box $core bot 0 0]
    set clk_bot [pin_box $clkgen bot $dx $dy]
    lassign [centre $clk_bot] x clk_bot_y
    set core_bot_y [lindex [centre $core_bot] 1]
    vwire m2 $x $clk_bot_y $core_bot_y [expr {min([width $clk_bot], [width $core_bot])}]

    # trk out of the core's row, down the inner spine, along the gap and into clkgen
    lassign [pin_box $core trk 0 0] x0 y0 x1 y1
    set row_y [expr {($y0 + $y1)/2.0}]
    rect m3 [expr {$trk_x - 0.2}] $y0 $x1 $y1
    via2 $trk_x $row_y
    vwire m2 $trk_x $trk_y $row_y $phase_width
    via2 $trk_x $trk_y
    set pad [pin_box $clkgen trk $dx $dy]
    lassign [centre $pad] pad_x pad_y
    hwire m3 $trk_y [expr {$trk_x - 0.2}] [expr {$pad_x + 0.2}] $phase_width
    via2 $pad_x $trk_y
    vwire m2 $pad_x $pad_y $trk_y [width $pad]

    # vss shield between the trk run and the hold array
    hwire m3 $shield_y [expr {$vss_x - 0.5}] [expr {$pad_x + 1.0}] $phase_width

    # supplies: rows out of both children to their spines
    set bottom_wires {}
    foreach {net x} [list vss $vss_x vdd $vdd_x] {
        set half [expr {$supply_width/2.0}]
        set ends {}
        foreach {pins dx_child dy_child} [list $core 0 0 $clkgen $dx $dy] {
            lassign [pin_box $pins $net $dx_child $dy_child] x0 y0 x1 y1
            set y [expr {($y0 + $y1)/2.0}]
            rect m3 [expr {$x - $half}] $y0 $x1 $y1
            via2 $x $y [expr {min($supply_width, $y1 - $y0 + 0.1)}]
            lappend ends $y
        }
        if {$net eq "vss"} {
            via2 $x $shield_y
        }
        lappend bottom_wires [list $net $x [expr {[tcl::mathfunc::max {*}$ends] + 0.3}] $supply_width]
    }
    foreach net {clk en} {
        lassign [pin_box $clkgen $net $dx $dy] x0 y0 x1 y1
        lappend bottom_wires [list $net [expr {($x0 + $x1)/2.0}] [expr {($y0 + $y1)/2.0}] [expr {$x1 - $x0}]]
    }

    # supply spines and the clkgen inputs down to the bottom edge, left to right,
    # each stepped right where it would come closer than the pin pitch to the last
    set jog_y [expr {$clk_y0 - $margin/2.0}]
    set previous ""
    foreach wire [lsort -real -index 1 $bottom_wires] {
        lassign $wire net x y width
        set pin_x $x
        if {$previous ne ""} {
            lassign $previous previous_net previous_x previous_pin previous_width
            if {$previous_pin > $previous_x && $x < $previous_pin + ($width + $previous_width)/2.0 + 0.3} {
                error "$net comes down at [format %.3f $x] um, under the step of $previous_net"
            }
            set pin_x [expr {max($x, $previous_pin + $pin_pitch)}]
        }
        if {$pin_x == $x} {
            vwire m2 $x $bottom $y $width
        } else {
            vwire m2 $x [expr {$jog_y - $width/2.0}] $y $width
            hwire m2 $jog_y [expr {$x - $width/2.0}] [expr {$pin_x + $width/2.0}] $width
            vwire m2 $pin_x $bottom [expr {$jog_y + $width/2.0}] $width
        }
        dict set bottom_pins $net [list $pin_x $width]
        set previous [list $net $x $pin_x $width]
    }

    # inputs on Metal4 and outputs on TopMetal2 straight up to the top edge
    foreach net {inp inn outp outn} {
        lassign [pin_box $core $net 0 0] x0 y0 x1 y1 level
        rect metal$level $x0 $y0 $x1 $top
    }

    # ports in the order of the schematic
    foreach {net direction use} {vdd inout power vss inout ground en input signal clk input signal} {
        lassign [dict get $bottom_pins $net] x width
        set height [expr {max(0.6, $width)}]
        edge_pin $net m2 [expr {$x - $width/2.0}] $bottom [expr {$x + $width/2.0}] [expr {$bottom + $height}] \
            $direction $use
    }
    foreach {net direction} {inp input inn input outp output outn output} {
        lassign [pin_box $core $net 0 0] x0 y0 x1 y1 level
        set height [expr {$level == 7 ? 2.0 : 0.6}]
        edge_pin $net metal$level $x0 [expr {$top - $height}] $x1 $top $direction signal
    }

    # the phases are labelled in the top cell too, so that they keep their names
    box values [snap [expr {$trk_x - 0.1}]]um [snap [expr {$trk_y - 0.1}]]um \
        [snap [expr {$trk_x + 0.1}]]um [snap [expr {$trk_y + 0.1}]]um
    label trk c metal3
    lassign [centre $core_bot] x
    set y [expr {($clk_y1 + $core_y0)/2.0}]
    box values [snap [expr {$x - 0.1}]]um [snap [expr {$y - 0.1}]]um \
        [snap [expr {$x + 0.1}]]um [snap [expr {$y + 0.1}]]um
    label bot c metal2
}

# lef write leaves the mimcap type, which Magic writes to GDS as Metal5, out of
# the Metal5 obstruction, so obsm5 is painted over it once the GDS is written
# the kit's technology locks obsm5 against painting
proc macro::cover_plates {} {
    select top cell
    expand
    lassign [box values] x0 y0 x1 y1
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    select clear
    select area mimcap
    if {"mimcap" ni [lindex [what -list] 0]} {
        error "no mimcap found for the Metal5 obstruction"
    }
    set plates [select bbox]
    select clear
    lassign $plates x0 y0 x1 y1
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    tech unlock obsm5
    paint obsm5
}

if {[catch {
    # the children are read as built and written back unchanged
    gds readonly true
    foreach child {core clkgen} {
        if {![file readable $child.gds]} {
            error "no $child.gds in [pwd]"
        }
        gds read $child.gds
    }

    macro::draw
    select top cell
    puts "thrumboot: [box values] um"
    gds write thrumboot.gds
    macro::cover_plates
    lef write thrumboot.lef -hide
} message]} {
    puts stderr "thrumboot: $message"
    exit 1
}
quit -noprompt
