package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] number.tcl]

namespace eval stress {
    namespace export parse read_netlists flatten instances nodes net_name census missing shortfall \
        read_table scan worst_case timing cases deck

    # kit devices the scan judges, with their terminal names
    variable scanned {
        sg13_lv_nmos {d g s b}
        sg13_lv_pmos {d g s b}
        sg13_hv_nmos {d g s b}
        sg13_hv_pmos {d g s b}
        cap_cmim {plus minus}
    }

    # kit devices that may appear but carry no stress row
    variable passive {rsil rppd rhigh ptap1 ntap1 dantenna dpantenna}

    variable pairs {
        mos {gs {g s} gd {g d} ds {d s}}
        cap {plus-minus {plus minus}}
    }

    # stimulus timing at each clock rate: the clock include of benches/, the
    # input swap (delay, width, period), en edges of the enable and runt cases
    # as time and new level, and the stop time of each case
    # at 1 MS/s every case runs at least as many clocks as at 250 kS/s, and the
    # power-up ramp keeps its 1 us, so it spans the first clock
    # The runt case opens a gate pulse of a few ns at clk edges: en falls 1 to
    # 4 ns after clk rises and rises 1 to 6 ns before clk falls, in turn, with
    # a fall in mid-hold where two rises follow each other.
    variable rates {
        250k {
            clock clock.spice
            swap {3.1u 3.998u 8u}
            enable {2.099e-6 0 4.101e-6 {{vdd}} 6.101e-6 0 8.099e-6 {{vdd}}}
            runt {0.101e-6 0 2.099e-6 {{vdd}} 4.102e-6 0 6.098e-6 {{vdd}} 8.103e-6 0 10.097e-6 {{vdd}}
                12.104e-6 0 14.096e-6 {{vdd}} 15.1e-6 0 18.095e-6 {{vdd}} 19.1e-6 0 22.094e-6 {{vdd}}}
            stop {powerup 13u startup 10u steps 17u enable 13u runt 23u}
        }
        1m {
            clock clock_1m.spice
            swap {0.725u 0.998u 2u}
            enable {0.349e-6 0 1.101e-6 {{vdd}} 1.351e-6 0 2.099e-6 {{vdd}}}
            runt {0.101e-6 0 0.349e-6 {{vdd}} 1.102e-6 0 1.348e-6 {{vdd}} 2.103e-6 0 2.347e-6 {{vdd}}
                3.104e-6 0 3.346e-6 {{vdd}} 3.725e-6 0 4.345e-6 {{vdd}} 4.725e-6 0 5.344e-6 {{vdd}}}
            stop {powerup 4u startup 2.5u steps 4.5u enable 3.5u runt 6u}
        }
    }
}

# one logical line a card: continuations joined, comments dropped, lower case
proc stress::cards {text source} {
    set cards {}
    set current ""
    set first 0
    set number 0
    foreach line [split [string map {\r ""} $text] \n] {
        incr number
        regsub {(^|\s)(\$|;|//).*$} $line {} line
        set line [string trim [string tolower $line]]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        if {[string index $line 0] eq "+"} {
            if {$current eq ""} {
                error "$source:$number: continuation line with nothing to continue"
            }
            append current " " [string range $line 1 end]
            continue
        }
        if {$current ne ""} {
            lappend cards $first $current
        }
        set current $line
        set first $number
    }
    if {$current ne ""} {
        lappend cards $first $current
    }
    return $cards
}

# split a card into words, keeping name=value and braced expressions whole
proc stress::words {card} {
    regsub -all {\s*=\s*} $card = card
    set words {}
    set word ""
    set depth 0
    foreach char [split $card ""] {
        if {$char eq "\{" || $char eq "("} {
            incr depth
        } elseif {($char eq "\}" || $char eq ")") && $depth > 0} {
            incr depth -1
        }
        if {$depth == 0 && [string is space $char]} {
            if {$word ne ""} {
                lappend words $word
                set word ""
            }
            continue
        }
        if {$depth > 0 && [string is space $char]} continue
        append word $char
    }
    if {$word ne ""} {
        lappend words $word
    }
    return $words
}

# name=value words of a card
proc stress::parameters {words} {
    set found [dict create]
    foreach word [lrange $words 1 end] {
        if {[regexp {^([^=]+)=(.*)$} $word -> name value]} {
            dict set found $name $value
        }
    }
    return $found
}

# nodes and model of an element card, parameters removed
proc stress::connections {words} {
    set plain {}
    foreach word [lrange $words 1 end] {
        if {$word eq "params:" || [string first = $word] >= 0} continue
        lappend plain $word
    }
    return $plain
}

proc stress::parse {text {source netlist}} {
    set subckts [dict create]
    set top {}
    set globals {}
    set open ""

    foreach {number card} [cards $text $source] {
        set words [words $card]
        set head [lindex $words 0]
        switch -glob -- $head {
            .subckt {
                if {$open ne ""} {
                    error "$source:$number: .subckt inside .subckt $open, which has no .ends before it"
                }
                set open [lindex $words 1]
                if {$open eq ""} {
                    error "$source:$number: .subckt without a name"
                }
                if {[dict exists $subckts $open]} {
                    error "$source:$number: subcircuit $open is defined twice"
                }
                set ports [connections [lrange $words 1 end]]
                dict set subckts $open [dict create ports $ports instances {} source $source:$number]
            }
            .ends {
                if {$open eq ""} {
                    error "$source:$number: .ends without a .subckt"
                }
                set open ""
            }
            .global {
                lappend globals {*}[lrange $words 1 end]
            }
            .* {
            }
            default {
                if {![regexp {^[a-z]} $head]} {
                    error "$source:$number: not a SPICE card: \"$card\""
                }
                set element [dict create name $head line $source:$number parameters [parameters $words]]
                switch -- [string index $head 0] {
                    x {
                        set plain [connections $words]
                        if {[llength $plain] < 2} {
                            error "$source:$number: subcircuit instance $head has no nodes"
                        }
                        dict set element kind x
                        dict set element model [lindex $plain end]
                        dict set element nodes [lrange $plain 0 end-1]
                    }
                    m {
                        set plain [connections $words]
                        if {[llength $plain] < 5} {
                            error "$source:$number: transistor $head needs four nodes and a model"
                        }
                        dict set element kind m
                        dict set element model [lindex $plain 4]
                        dict set element nodes [lrange $plain 0 3]
                    }
                    default {
                        dict set element kind other
                    }
                }
                if {$open eq ""} {
                    lappend top $element
                } else {
                    set instances [dict get $subckts $open instances]
                    lappend instances $element
                    dict set subckts $open instances $instances
                }
            }
        }
    }
    if {$open ne ""} {
        error "$source: .subckt $open has no .ends"
    }
    dict create subckts $subckts top $top globals $globals
}

# whole text of a file, or an error that names what it should have held
proc stress::read_text {path what} {
    if {![file readable $path]} {
        error "cannot read $what $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc stress::read_netlists {paths} {
    set merged [dict create subckts {} top {} globals {}]
    if {[llength $paths] == 0} {
        error "no netlist files given"
    }
    foreach path $paths {
        set netlist [parse [read_text $path netlist] $path]
        if {[dict size [dict get $netlist subckts]] == 0 && [llength [dict get $netlist top]] == 0} {
            error "$path holds no subcircuit and no element"
        }
        dict for {name body} [dict get $netlist subckts] {
            if {[dict exists $merged subckts $name]} {
                error "$path: subcircuit $name is already defined at [dict get $merged subckts $name source]"
            }
            dict set merged subckts $name $body
        }
        dict lappend merged top {*}[dict get $netlist top]
        dict lappend merged globals {*}[dict get $netlist globals]
    }
    return $merged
}

proc stress::resolve {node map prefix globals} {
    if {$node eq "0" || $node eq "gnd"} {
        return 0
    }
    if {[dict exists $map $node]} {
        return [dict get $map $node]
    }
    if {$node in $globals} {
        return $node
    }
    return $prefix.$node
}

# every scanned kit device below an instance, with full node names
proc stress::flatten {netlist subckt instance nets} {
    set subckt [string tolower $subckt]
    set instance [string tolower $instance]
    set top {}
    foreach net $nets {
        set net [string tolower $net]
        lappend top [expr {$net eq "gnd" ? 0 : $net}]
    }
    set devices [Walk $netlist $subckt $instance $top 0]
    if {[llength $devices] == 0} {
        error "no transistor or cap_cmim found below $instance ($subckt)"
    }
    return $devices
}

proc stress::Walk {netlist subckt prefix nets depth} {
    variable scanned
    variable passive
    if {$depth > 50} {
        error "subcircuit $subckt nests more than 50 levels deep at $prefix, probably a loop"
    }
    if {![dict exists $netlist subckts $subckt]} {
        error "subcircuit $subckt (instance $prefix) is not defined in the netlists read"
    }
    set body [dict get $netlist subckts $subckt]
    set ports [dict get $body ports]
    if {[llength $ports] != [llength $nets]} {
        error "instance $prefix connects [llength $nets] nodes to $subckt, which has [llength $ports] ports"
    }
    set map [dict create]
    foreach port $ports net $nets {
        dict set map $port $net
    }
    set globals [dict get $netlist globals]

    set devices {}
    foreach element [dict get $body instances] {
        set kind [dict get $element kind]
        if {$kind eq "other"} continue
        set name [dict get $element name]
        set model [dict get $element model]
        set line [dict get $element line]
        set nodes {}
        foreach node [dict get $element nodes] {
            lappend nodes [resolve $node $map $prefix $globals]
        }

        if {[dict exists $scanned $model]} {
            set terminals [dict get $scanned $model]
            if {[llength $nodes] != [llength $terminals]} {
                error "$line: $model instance $name has [llength $nodes] nodes, expected [llength $terminals] ($terminals)"
            }
            set connection {}
            foreach terminal $terminals node $nodes {
                lappend connection $terminal $node
            }
            set fingers 1
            foreach count {ng m} {
                if {[dict exists $element parameters $count]} {
                    set value [dict get $element parameters $count]
                    if {![regexp {^[1-9][0-9]*$} $value]} {
                        error "$line: $model instance $name has $count=$value, not a whole number"
                    }
                    set fingers [expr {$fingers * $value}]
                }
            }
            lappend devices [dict create name $prefix.$name model $model fingers $fingers \
                class [expr {$model eq "cap_cmim" ? "cap" : "mos"}] terminals $connection]
        } elseif {$kind eq "m"} {
            error "$line: transistor $name uses model $model, which the scan does not know"
        } elseif {[dict exists $netlist subckts $model]} {
            lappend devices {*}[Walk $netlist $model $prefix.$name $nodes [expr {$depth + 1}]]
        } elseif {$model in $passive} {
            continue
        } else {
            error "$line: instance $name of unknown subcircuit $model"
        }
    }
    return $devices
}

# every scanned kit device below the named instances of the top level
proc stress::instances {netlist names} {
    set devices {}
    foreach name $names {
        set name [string tolower $name]
        set element ""
        foreach candidate [dict get $netlist top] {
            if {[dict get $candidate name] eq $name} {
                set element $candidate
            }
        }
        if {$element eq "" || [dict get $element kind] ne "x"} {
            error "no subcircuit instance $name at the top level"
        }
        set nets {}
        foreach node [dict get $element nodes] {
            lappend nets [expr {$node eq "gnd" ? 0 : $node}]
        }
        set found [Walk $netlist [dict get $element model] $name $nets 0]
        if {[llength $found] == 0} {
            error "no transistor or cap_cmim found below $name ([dict get $element model])"
        }
        lappend devices {*}$found
    }
    return $devices
}

# a net named as in the schematic (xcore.xswp.boot_top), found as it stands or
# in the flat form of an extracted block (xcore.xswp_boot_top)
proc stress::net_name {nodes name} {
    set name [string tolower $name]
    set parts [split $name .]
    set found {}
    for {set depth [llength $parts]} {$depth >= 1} {incr depth -1} {
        set candidate [join [lrange $parts 0 [expr {$depth - 1}]] .]
        set rest [join [lrange $parts $depth end] _]
        if {$rest ne ""} {
            append candidate _$rest
        }
        if {$candidate in $nodes && $candidate ni $found} {
            lappend found $candidate
        }
    }
    if {[llength $found] == 0} {
        error "node $name is not connected to any scanned device, in hierarchical or flat form"
    }
    if {[llength $found] > 1} {
        error "node $name matches [join $found { and }]"
    }
    lindex $found 0
}

# fingers of each kit model below a prefix, so that a device drawn as several
# fingers counts as its schematic instance does
proc stress::census {devices {prefix ""}} {
    set counts [dict create]
    foreach device $devices {
        if {$prefix ne "" && [string first $prefix. [dict get $device name]] != 0} continue
        dict incr counts [dict get $device model] [dict get $device fingers]
    }
    return $counts
}

# models of which a netlist holds fewer fingers than the schematic
proc stress::missing {netlist schematic} {
    set short {}
    foreach model [lsort [dict keys $schematic]] {
        set count [dict get $schematic $model]
        set have [expr {[dict exists $netlist $model] ? [dict get $netlist $model] : 0}]
        if {$have < $count} {
            lappend short "$model: $have of $count"
        }
    }
    return $short
}

# what the simulated devices lack against the schematic of the top cell, block
# by block: each instance in the top cell is matched with the simulated
# instance of the same name, and kit devices placed in the top cell itself are
# caught by the whole count
proc stress::shortfall {devices schematic top} {
    set top [string tolower $top]
    if {![dict exists $schematic subckts $top]} {
        error "subcircuit $top is not defined in the schematic"
    }
    set body [dict get $schematic subckts $top]
    set reference [Walk $schematic $top $top [dict get $body ports] 0]
    if {[llength $reference] == 0} {
        error "no transistor or cap_cmim found in the schematic of $top"
    }

    set short {}
    foreach element [dict get $body instances] {
        if {[dict get $element kind] ne "x" || ![dict exists $schematic subckts [dict get $element model]]} continue
        set block [dict get $element name]
        foreach entry [missing [census $devices $block] [census $reference $top.$block]] {
            lappend short "$block $entry"
        }
    }
    if {[llength $short] == 0} {
        foreach entry [missing [census $devices] [census $reference]] {
            lappend short "$top $entry"
        }
    }
    return $short
}

proc stress::nodes {devices} {
    set nodes {}
    foreach device $devices {
        foreach {terminal node} [dict get $device terminals] {
            if {$node ne "0"} {
                dict set nodes $node 1
            }
        }
    }
    lsort [dict keys $nodes]
}

# wrdata output with wr_singlescale and wr_vecnames, blank and # lines skipped
proc stress::read_table {path} {
    if {![file readable $path]} {
        error "cannot read waveform table $path"
    }
    set channel [open $path r]
    set lines {}
    foreach line [split [read $channel] \n] {
        if {[string trim $line] eq "" || [string index [string trim $line] 0] eq "#"} continue
        lappend lines $line
    }
    close $channel
    if {[llength $lines] < 2} {
        error "$path holds no waveform rows"
    }

    set names {}
    foreach word [regexp -all -inline {\S+} [lindex $lines 0]] {
        regexp {^v\((.*)\)$} $word -> word
        lappend names [string tolower $word]
    }
    if {[lindex $names 0] ne "time"} {
        error "$path: first column is \"[lindex $names 0]\", expected time"
    }
    if {[llength [lsort -unique $names]] != [llength $names]} {
        error "$path: repeated column names"
    }

    set columns [lrepeat [llength $names] {}]
    set row 0
    foreach line [lrange $lines 1 end] {
        incr row
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] != [llength $names]} {
            error "$path: row $row has [llength $values] values, expected [llength $names]"
        }
        set index 0
        foreach value $values {
            if {![number::is_decimal $value]} {
                error "$path: row $row holds \"$value\", not a finite number"
            }
            lset columns $index end+1 $value
            incr index
        }
    }

    set table [dict create]
    foreach name $names column $columns {
        dict set table $name $column
    }
    return $table
}

# worst terminal-pair voltage of every device and the excess over vdd
proc stress::scan {devices table vdd} {
    variable pairs
    if {![number::is_decimal $vdd] || $vdd <= 0} {
        error "supply must be a positive number of volts, got \"$vdd\""
    }
    if {![dict exists $table time]} {
        error "waveform table has no time column"
    }
    set time [dict get $table time]
    set points [llength $time]
    if {$points == 0 || [llength $devices] == 0} {
        error "nothing to scan: [llength $devices] devices, $points time points"
    }
    set zero [lrepeat $points 0.0]

    set worst_volts -1.0
    set report {}
    foreach device $devices {
        set name [dict get $device name]
        set terminals [dict get $device terminals]
        set device_volts -1.0
        set device_pair ""
        set device_time ""
        dict for {label pair} [dict get $pairs [dict get $device class]] {
            set waves {}
            foreach terminal $pair {
                set node [dict get $terminals $terminal]
                if {$node eq "0"} {
                    lappend waves $zero
                } elseif {![dict exists $table $node]} {
                    error "node $node ($terminal of $name) is missing from the waveforms"
                } else {
                    lappend waves [dict get $table $node]
                }
            }
            lassign $waves first second
            set peak -1.0
            set at 0
            set index 0
            foreach a $first b $second {
                set volts [expr {abs($a - $b)}]
                if {$volts > $peak} {
                    set peak $volts
                    set at $index
                }
                incr index
            }
            if {$peak > $device_volts} {
                set device_volts $peak
                set device_pair $label
                set device_time [lindex $time $at]
            }
        }
        lappend report [list $name $device_pair $device_volts $device_time]
        if {$device_volts > $worst_volts} {
            set worst_volts $device_volts
            set worst [list $name $device_pair $device_time]
        }
    }
    lassign $worst name pair at
    dict create excess_mv [expr {1000.0 * ($worst_volts - $vdd)}] \
        device $name pair $pair volts $worst_volts time $at \
        devices [lsort -real -decreasing -index 2 $report]
}

# the case with the largest excess, from a dict of case name to scan result
proc stress::worst_case {results} {
    if {[dict size $results] == 0} {
        error "no scan results to compare"
    }
    set chosen ""
    dict for {name result} $results {
        if {$chosen eq "" || [dict get $result excess_mv] > [dict get $results $chosen excess_mv]} {
            set chosen $name
        }
    }
    return $chosen
}

proc stress::timing {rate} {
    variable rates
    if {![dict exists $rates $rate]} {
        error "unknown clock rate \"$rate\", expected [join [dict keys $rates] { or }]"
    }
    dict get $rates $rate
}

# the scan's cases at a clock rate, each a dict of supply, enable, its edges,
# inputs, initial conditions, guesses, stop time and tran option
# power-up starts from zero with uic, where every source is at zero, so the
# start is complete. Every other case must converge at its operating point, with
# the phases as guesses and the hold nodes, which float in dc, set to the
# opposite extreme; left free, they sink the operating point at ff, 1.32 V and -20 C.
proc stress::cases {rate discharged} {
    set timing [timing $rate]
    set stop [dict get $timing stop]

    # input extremes swapped in the middle of every hold, so every track starts a full scale away
    lassign [dict get $timing swap] delay width period
    set swap_p "pulse(1.0 0.2 $delay 2n 2n $width $period)"
    set swap_n "pulse(0.2 1.0 $delay 2n 2n $width $period)"

    set phases [list v(trk)=0 "v(bot)={vdd}"]
    set held [list v(outp)=0.2 v(outn)=1.0]
    set cases [dict create]
    dict set cases powerup [dict create \
        supply "pwl(0 0 1u {vdd})" enable "{vdd}" edges {} \
        inp $swap_p inn $swap_n ic {} nodeset {} stop [dict get $stop powerup] start uic]
    set ic {}
    foreach node $discharged {
        lappend ic "v($node)=0"
    }
    lappend ic {*}$held
    dict set cases startup [dict create \
        supply "{vdd}" enable "{vdd}" edges {} \
        inp 1.0 inn 0.2 ic $ic nodeset $phases stop [dict get $stop startup] start {}]
    dict set cases steps [dict create \
        supply "{vdd}" enable "{vdd}" edges {} \
        inp $swap_p inn $swap_n ic $held nodeset $phases stop [dict get $stop steps] start {}]

    # en falls 1 ns before and after a falling clk edge, rises 1 ns after and before a rising one
    foreach name {enable runt} {
        set edges [dict get $timing $name]
        dict set cases $name [dict create \
            supply "{vdd}" enable [enable_source "{vdd}" $edges] edges [lmap {time next} $edges {set time}] \
            inp $swap_p inn $swap_n ic $held nodeset $phases stop [dict get $stop $name] start {}]
    }
    return $cases
}

# pwl text of en from a start level and its edges, each a start time and the
# new level, with 2 ns ramps
# times are written with five digits, so an edge that they would move fails
proc stress::enable_source {level edges} {
    set text "pwl(0 $level"
    foreach {time next} $edges {
        set end [expr {$time + 2e-9}]
        foreach point [list $time $end] {
            if {abs([format %.4e $point] - $point) > 1e-15} {
                error "en edge at $point s does not fit the pwl's five digits"
            }
        }
        append text [format " %.4e %s %.4e %s" $time $level $end $next]
        set level $next
    }
    return "$text)"
}

# deck text of one case; includes names the header, cells, top, wires, load,
# clock and harness files
proc stress::deck {bench name setup nodes includes} {
    foreach key {header cells top wires load clock harness} {
        if {![dict exists $includes $key]} {
            error "no $key file for the deck"
        }
    }
    set lines [list "thrumboot $bench: $name"]
    foreach key {header cells top wires load} {
        lappend lines ".include [dict get $includes $key]"
    }
    lappend lines ""
    lappend lines "vdd vdd 0 [dict get $setup supply]"
    lappend lines ".include [dict get $includes clock]"
    lappend lines "ven ens 0 [dict get $setup enable]"
    set index 0
    foreach time [dict get $setup edges] {
        incr index
        lappend lines [format "xen_points%d edge_points delay=%.4e period=1" $index $time]
    }
    lappend lines "vinp inps 0 [dict get $setup inp]"
    lappend lines "vinn inns 0 [dict get $setup inn]"
    lappend lines ".include [dict get $includes harness]"
    foreach condition [dict get $setup ic] {
        lappend lines ".ic $condition"
    }
    foreach guess [dict get $setup nodeset] {
        lappend lines ".nodeset $guess"
    }
    lappend lines ""

    set saved {}
    foreach node $nodes {
        lappend saved "v($node)"
    }
    lappend lines ".control"
    lappend lines "save $saved"
    lappend lines [string trim "tran 20n [dict get $setup stop] [dict get $setup start]"]
    lappend lines "set wr_singlescale"
    lappend lines "set wr_vecnames"
    lappend lines "option numdgt=7"
    lappend lines "wrdata $name.txt $saved"
    lappend lines "quit 0"
    lappend lines ".endc"
    lappend lines ".end"
    return "[join $lines \n]\n"
}
