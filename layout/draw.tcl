# drawing helpers shared by the layout scripts, all in um

namespace eval draw {}

proc draw::snap {value} {
    return [format %.3f [expr {round($value*200.0)/200.0}]]
}

# paint a box on the grid and return its snapped corners
proc draw::rect {layer x0 y0 x1 y1} {
    set left [snap [expr {min($x0, $x1)}]]
    set right [snap [expr {max($x0, $x1)}]]
    set bottom [snap [expr {min($y0, $y1)}]]
    set top [snap [expr {max($y0, $y1)}]]
    box values ${left}um ${bottom}um ${right}um ${top}um
    paint $layer
    return [list $left $bottom $right $top]
}

proc draw::pin {name layer x0 y0 x1 y1} {
    rect $layer $x0 $y0 $x1 $y1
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
