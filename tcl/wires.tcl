package require Tcl 8.6

source [file join [file dirname [file normalize [info script]]] coupling.tcl]

namespace eval wires {
    namespace export read_cell instances wiring netlist

    # top-level nets in the port order of toplevel_wires, after vss
    variable nets {trk bot clk en inp inn outp outn}

    # a top-level wire of 100 fF would run for about a millimetre, several
    # times across the macro, so a larger figure points at a wrong net or file
    variable ceiling 100e-15

    # a difference this far below zero is rounding of the sums
    variable rounding 1e-21
}

# ports of one cell and the capacitance that its capacitors attach to each net,
# every capacitor counted once on each of its two nets
proc wires::read_cell {path cell} {
    set text [stress::read_text $path netlist]

    set cell [string tolower $cell]
    set scope ""
    set found 0
    set ports {}
    set attached [dict create]
    set nets [dict create]
    foreach {number card} [stress::cards $text $path] {
        set words [stress::words $card]
        set head [lindex $words 0]
        set plain [stress::connections $words]
        set where "$path:$number"
        switch -glob -- $head {
            .subckt {
                if {$scope ne ""} {
                    error "$where: .subckt inside subcircuit $scope"
                }
                set scope [lindex $plain 0]
                if {$scope eq ""} {
                    error "$where: .subckt without a name"
                }
                if {$scope eq $cell} {
                    incr found
                    set ports [lmap port [lrange $plain 1 end] {coupling::net $port}]
                    foreach port $ports {
                        dict set nets $port 1
                    }
                }
                continue
            }
            .ends {
                if {$scope eq ""} {
                    error "$where: .ends outside a subcircuit"
                }
                set scope ""
                continue
            }
            .end {
                continue
            }
        }

        # every card is read, so that a garbled line fails wherever it stands
        set kind [string index $head 0]
        if {![regexp {^[a-z][^=]*$} $head]} {
            error "$where: unparsed line \"$card\""
        }
        if {$kind eq "c"} {
            if {[llength $words] != 4 || [llength $plain] != 3} {
                error "$where: unparsed line \"$card\""
            }
            lassign $plain first second value
            if {[catch {coupling::farads $value} farads]} {
                error "$where: unparsed line \"$card\": $farads"
            }
            if {$farads < 0} {
                error "$where: capacitor $head is negative ($value)"
            }
        } elseif {$kind in {x m r d q}} {
            if {[llength $plain] < 3} {
                error "$where: unparsed line \"$card\""
            }
        } else {
            error "$where: unparsed line \"$card\""
        }
        if {$scope ne $cell} continue

        if {$kind ne "c"} {
            foreach node [lrange $plain 0 end-1] {
                dict set nets [coupling::net $node] 1
            }
            continue
        }
        set first [coupling::net $first]
        set second [coupling::net $second]
        dict set nets $first 1
        dict set nets $second 1
        if {$first eq $second} continue
        foreach net [list $first $second] {
            set sum [expr {[dict exists $attached $net] ? [dict get $attached $net] : 0.0}]
            dict set attached $net [expr {$sum + $farads}]
        }
    }
    if {$scope ne ""} {
        error "$path: subcircuit $scope has no .ends"
    }
    if {$found == 0} {
        error "$path holds no subcircuit $cell"
    }
    if {$found > 1} {
        error "$path defines subcircuit $cell $found times"
    }
    dict create ports $ports attached $attached nets [dict keys $nets]
}

# subcircuit instances of the top cell in a schematic, each as name, cell and nets
proc wires::instances {path cell} {
    set text [stress::read_text $path schematic]

    set cell [string tolower $cell]
    set scope ""
    set found 0
    set ports {}
    set instances {}
    foreach {number card} [stress::cards $text $path] {
        set words [stress::words $card]
        set head [lindex $words 0]
        set plain [stress::connections $words]
        switch -glob -- $head {
            .subckt {
                set scope [lindex $plain 0]
                if {$scope eq $cell} {
                    incr found
                    set ports [lmap port [lrange $plain 1 end] {coupling::net $port}]
                }
                continue
            }
            .ends {
                set scope ""
                continue
            }
            .* {
                continue
            }
        }
        if {$scope ne $cell} continue

        # a device in the top cell would be neither a leaf nor wiring
        if {[string index $head 0] ne "x" || [llength $plain] < 2} {
            error "$path:$number: $head in $cell is no subcircuit instance"
        }
        lappend instances [list $head [lindex $plain end] [lmap net [lrange $plain 0 end-1] {coupling::net $net}]]
    }
    if {$found != 1} {
        error "$path defines subcircuit $cell $found times"
    }
    if {[llength $instances] == 0} {
        error "$path: $cell holds no instance"
    }
    dict create ports $ports instances $instances
}

# each net's capacitance in the macro, the part that the leaves' own netlists
# attach to it, and the difference, which is the top-level wiring
proc wires::wiring {macro top leaves} {
    variable nets
    variable ceiling
    variable rounding
    set known [dict get $top ports]
    foreach instance [dict get $top instances] {
        lappend known {*}[lindex $instance 2]
    }

    set result [dict create]
    foreach net $nets {
        if {$net ni $known} {
            error "net $net is not in the top level of the schematic"
        }
        if {$net ni [dict get $macro nets]} {
            error "net $net is missing from the extracted macro"
        }
        set total 0.0
        if {[dict exists $macro attached $net]} {
            set total [dict get $macro attached $net]
        }

        set part 0.0
        foreach instance [dict get $top instances] {
            lassign $instance name cell connected
            if {![dict exists $leaves $cell]} {
                error "no extracted netlist for $cell, instance $name"
            }
            set ports [dict get $leaves $cell ports]
            if {[llength $ports] != [llength $connected]} {
                error "instance $name has [llength $connected] nets, the extracted $cell [llength $ports] ports"
            }
            foreach port $ports node $connected {
                if {$node ne $net} continue
                if {$port ni [dict get $leaves $cell nets]} {
                    error "port $port is missing from the extracted $cell"
                }
                if {[dict exists $leaves $cell attached $port]} {
                    set part [expr {$part + [dict get $leaves $cell attached $port]}]
                }
            }
        }

        set wire [expr {$total - $part}]
        set numbers [format "macro %.3f fF, leaves %.3f fF" [expr {$total * 1e15}] [expr {$part * 1e15}]]
        if {$wire < -$rounding} {
            error "net $net: the leaves attach more than the macro ($numbers)"
        }
        if {$wire > $ceiling} {
            error [format "net %s: %.3f fF of wiring is implausible (%s)" $net [expr {$wire * 1e15}] $numbers]
        }
        dict set result $net [list $total $part [expr {max($wire, 0.0)}]]
    }
    return $result
}

proc wires::netlist {wiring command} {
    variable nets
    set text "* generated by make wires ($command) from the extracted macro, do not edit\n"
    append text "* each net's capacitance in the macro less what the extracted leaves attach to it\n"
    append text ".subckt toplevel_wires vss [join $nets]\n"
    foreach net $nets {
        append text [format "cw_%s %s vss %.3ff\n" $net $net [expr {[lindex [dict get $wiring $net] 2] * 1e15}]]
    }
    append text ".ends toplevel_wires\n"
}

proc wires::main {arguments} {
    set usage "usage: wires.tcl OUTPUT MACRO SCHEMATIC LEAF..."
    if {[llength $arguments] < 4} {
        puts stderr $usage
        exit 1
    }
    set leaf_paths [lassign $arguments output macro_path schematic]
    set command [join [list tclsh tcl/wires.tcl {*}$arguments]]
    if {[catch {
        set cell [file rootname [file tail $macro_path]]
        set macro [read_cell $macro_path $cell]
        set top [instances $schematic $cell]
        set leaves [dict create]
        foreach path $leaf_paths {
            set leaf [file rootname [file tail $path]]
            dict set leaves $leaf [read_cell $path $leaf]
        }
        set wiring [wiring $macro $top $leaves]
        set text [netlist $wiring $command]
    } message]} {
        puts stderr "wires: $message"
        exit 1
    }

    # written whole or not at all, so a failed run leaves the old file
    set channel [open $output.new w]
    puts -nonewline $channel $text
    close $channel
    file rename -force $output.new $output

    dict for {net figures} $wiring {
        lassign $figures total part wire
        puts [format "%-5s macro %8.3f fF  leaves %8.3f fF  wire %8.3f fF" \
            $net [expr {$total * 1e15}] [expr {$part * 1e15}] [expr {$wire * 1e15}]]
    }
    puts "wrote $output"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    wires::main $argv
}
