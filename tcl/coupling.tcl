package require Tcl 8.6

source [file join [file dirname [file normalize [info script]]] stress.tcl]

namespace eval coupling {
    namespace export read_capacitors measure farads

    # switch nets that fall with the input after cut-off
    variable moving {gate boot_top boot_bot mid boost_gate}

    # hold node, its own switch and the other one
    variable holds {
        outp {own xswp other xswn}
        outn {own xswn other xswp}
    }
}

# SPICE value in farads: a scale letter, then at most the unit
proc coupling::farads {text} {
    set text [string tolower $text]
    if {![regexp {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[tgkmunpfa]?)(f?)$} \
            $text -> mantissa scale unit]} {
        error "\"$text\" is not a capacitance"
    }
    set factors {"" 1 t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    scan $mantissa %g value
    expr {$value * [dict get $factors $scale]}
}

# separators of a flattened hierarchy all read as one
proc coupling::net {name} {
    string map {/ _ . _} [string tolower $name]
}

# capacitors of one cell, or of the top level when the file holds no subcircuit,
# with every net named in any card of that scope
proc coupling::read_capacitors {path {cell core}} {
    set text [stress::read_text $path netlist]

    set cell [string tolower $cell]
    set scope ""
    set found 0
    set any_subckt [regexp -line -nocase {^\s*\.subckt\s} $text]
    set capacitors {}
    set nets [dict create]
    foreach {number card} [stress::cards $text $path] {
        set words [stress::words $card]
        set head [lindex $words 0]
        switch -glob -- $head {
            .subckt {
                set scope [lindex $words 1]
                if {$scope eq $cell} {
                    incr found
                    foreach port [stress::connections [lrange $words 1 end]] {
                        dict set nets [net $port] 1
                    }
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
        if {![regexp {^[a-z]} $head]} {
            error "$path:$number: not a SPICE card: \"$card\""
        }
        if {$any_subckt && $scope ne $cell} continue

        set plain [stress::connections $words]
        if {[string index $head 0] ne "c"} {
            foreach node $plain {
                dict set nets [net $node] 1
            }
            continue
        }
        set value ""
        foreach word [lrange $words 1 end] {
            if {[regexp {^c=(.*)$} $word -> given]} {
                set value $given
            }
        }
        if {$value eq ""} {
            if {[llength $plain] != 3} {
                error "$path:$number: capacitor $head needs two nets and a value: \"$card\""
            }
            set value [lindex $plain 2]
        } elseif {[llength $plain] < 2} {
            error "$path:$number: capacitor $head needs two nets: \"$card\""
        }
        if {[catch {farads $value} capacitance]} {
            error "$path:$number: capacitor $head: $capacitance"
        }
        if {$capacitance < 0} {
            error "$path:$number: capacitor $head is negative ($value)"
        }
        lassign $plain first second
        set first [net $first]
        set second [net $second]
        dict set nets $first 1
        dict set nets $second 1
        lappend capacitors [list $first $second $capacitance]
    }
    if {$any_subckt && $found == 0} {
        error "$path holds no subcircuit $cell"
    }
    if {$found > 1} {
        error "$path defines subcircuit $cell $found times"
    }
    if {[dict size $nets] == 0} {
        error "$path holds no element in [expr {$any_subckt ? "subcircuit $cell" : "its top level"}]"
    }
    dict create capacitors $capacitors nets [dict keys $nets]
}

# own-side and other-side coupling onto each hold node, in fF
proc coupling::measure {netlist {prefix ""}} {
    variable moving
    variable holds
    if {$prefix ne ""} {
        set prefix [net $prefix]_
    }
    set nets [dict get $netlist nets]
    set wanted {}
    dict for {hold sides} $holds {
        lappend wanted $prefix$hold
    }
    foreach side {xswp xswn} {
        foreach name $moving {
            lappend wanted ${prefix}${side}_$name
        }
    }
    foreach name $wanted {
        if {$name ni $nets} {
            error "net $name appears in no card, so the netlist is not the extracted core"
        }
    }

    set result [dict create]
    dict for {hold sides} $holds {
        foreach role {own other} {
            set group {}
            foreach name $moving {
                lappend group ${prefix}[dict get $sides $role]_$name
            }
            set total 0.0
            foreach capacitor [dict get $netlist capacitors] {
                lassign $capacitor first second farads
                if {($first eq "$prefix$hold" && $second in $group)
                        || ($second eq "$prefix$hold" && $first in $group)} {
                    set total [expr {$total + $farads}]
                }
            }
            dict set result ${hold}_${role}_ff [expr {$total * 1e15}]
        }
        dict set result ${hold}_ff [expr {[dict get $result ${hold}_own_ff] + [dict get $result ${hold}_other_ff]}]
    }
    set outp [dict get $result outp_ff]
    set outn [dict get $result outn_ff]
    dict set result worst_ff [expr {max($outp, $outn)}]
    dict set result mismatch_ff [expr {abs($outp - $outn)}]
    return $result
}

proc coupling::main {arguments} {
    set usage "usage: coupling.tcl NETLIST ?CELL? ?PREFIX?"
    if {[llength $arguments] < 1 || [llength $arguments] > 3} {
        puts stderr $usage
        exit 1
    }
    lassign $arguments path cell prefix
    if {$cell eq ""} {
        set cell core
    }
    if {[catch {measure [read_capacitors $path $cell] $prefix} result]} {
        puts stderr "coupling: $result"
        exit 1
    }
    foreach name {outp_own_ff outp_other_ff outp_ff outn_own_ff outn_other_ff outn_ff worst_ff mismatch_ff} {
        puts [format "coupling_%s = %.4f" $name [dict get $result $name]]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    coupling::main $argv
}
