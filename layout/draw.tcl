# drawing helpers shared by the layout scripts, all in um

namespace eval draw {
    # routed shapes with their nets, for the spacing check
    variable shapes {}
}

proc draw::snap {value} {
    return [format %.3f [expr {round($value*200.0)/200.0}]]
}

# paint a box on the grid and return its snapped corners; a box given its
# net is recorded for the spacing check
proc draw::rect {layer x0 y0 x1 y1 {net ""}} {
    variable shapes
    set left [snap [expr {min($x0, $x1)}]]
    set right [snap [expr {max($x0, $x1)}]]
    set bottom [snap [expr {min($y0, $y1)}]]
    set top [snap [expr {max($y0, $y1)}]]
    box values ${left}um ${bottom}um ${right}um ${top}um
    paint $layer
    if {$net ne ""} {
        lappend shapes [list $layer $net $left $bottom $right $top]
    }
    return [list $left $bottom $right $top]
}

proc draw::pin {name layer x0 y0 x1 y1} {
    rect $layer $x0 $y0 $x1 $y1 $name
    label $name c $layer
    port make
}

proc draw::metal_level {layer} {
    if {![regexp {^metal([1-7])$} $layer -> level]} {
        error "pin on $layer, not on metal"
    }
    return $level
}

# substrate and n-well tie boxes, returning their Metal1
proc draw::tie {x0 y0 x1 y1} {
    rect psc $x0 $y0 $x1 $y1
    rect psd [expr {$x0 - 0.07}] [expr {$y0 - 0.07}] [expr {$x1 + 0.07}] [expr {$y1 + 0.07}]
    return [rect m1 [expr {$x0 - 0.05}] [expr {$y0 - 0.05}] [expr {$x1 + 0.05}] [expr {$y1 + 0.05}]]
}

proc draw::well_tie {x0 y0 x1 y1} {
    rect nsc $x0 $y0 $x1 $y1
    rect nsd [expr {$x0 - 0.07}] [expr {$y0 - 0.07}] [expr {$x1 + 0.07}] [expr {$y1 + 0.07}]
    return [rect m1 [expr {$x0 - 0.05}] [expr {$y0 - 0.05}] [expr {$x1 + 0.05}] [expr {$y1 + 0.05}]]
}

# start a cell empty, whatever an earlier run left in it
proc draw::empty {cell} {
    variable shapes {}
    load $cell
    select top cell
    select area
    catch {delete}
    box values -1000um -1000um 1000um 1000um
    erase *
}

# bounding box and pins of a drawn cell in its own coordinates:
# a dict of bbox and, for each name, its label box and layer
proc draw::cell_pins {cell names} {
    load $cell
    select top cell
    set pins [dict create bbox [box values]]
    foreach name $names {
        box values 0 0 0 0
        if {[catch {findlabel $name}]} {
            error "$cell has no pin $name"
        }
        set area [box values]
        select area labels
        set layer ""
        foreach entry [lindex [what -list] 1] {
            if {[lindex $entry 0] eq $name} {
                set layer [lindex $entry 1]
            }
        }
        if {$layer eq ""} {
            error "$cell pin $name has no layer"
        }
        dict set pins $name [list $area $layer]
    }
    select clear
    return $pins
}

# whether one recorded shape of the same net touches both
proc draw::joined {i j} {
    variable shapes
    lassign [lindex $shapes $i] layer net
    set first [lrange [lindex $shapes $i] 2 end]
    set second [lrange [lindex $shapes $j] 2 end]
    foreach shape $shapes {
        if {[lindex $shape 0] ne $layer || [lindex $shape 1] ne $net} {
            continue
        }
        lassign [lrange $shape 2 end] x0 y0 x1 y1
        set touches 0
        foreach other [list $first $second] {
            lassign $other u0 v0 u1 v1
            if {$u0 <= $x1 && $x0 <= $u1 && $v0 <= $y1 && $y0 <= $v1} {
                incr touches
            }
        }
        if {$touches == 2} {
            return 1
        }
    }
    return 0
}

# recorded shapes of a cell closer than the metal space on the given layers:
# different nets, or pieces of one net that neither touch nor meet in a third
# shape, on the layers in split
proc draw::check {cell layers split} {
    variable shapes
    set count [llength $shapes]
    set faults {}
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $shapes $i] layer net x0 y0 x1 y1
        if {$layer ni $layers} {
            continue
        }
        set space [expr {$layer eq "m1" ? 0.179 : 0.209}]
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            lassign [lindex $shapes $j] other_layer other_net u0 v0 u1 v1
            if {$other_layer ne $layer} {
                continue
            }
            set dx [expr {max(0.0, max($x0, $u0) - min($x1, $u1))}]
            set dy [expr {max(0.0, max($y0, $v0) - min($y1, $v1))}]
            set distance [expr {hypot($dx, $dy)}]
            if {$distance >= $space} {
                continue
            }
            if {$other_net eq $net} {
                if {$layer ni $split || $distance < 0.001 || [joined $i $j]} {
                    continue
                }
            }
            lappend faults "$layer $net ($x0 $y0 $x1 $y1) and $other_net ($u0 $v0 $u1 $v1)"
        }
    }
    if {[llength $faults] > 0} {
        error "$cell: [llength $faults] wiring conflicts:\n[join $faults \n]"
    }
}
