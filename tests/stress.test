package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root tcl stress.tcl]

set nets {vdd 0 clk a b outa outb}

proc tiny {{name stress_tiny}} {
    set netlist [stress::read_netlists [list [file join $::cases $name.spice]]]
    stress::flatten $netlist tiny xdut $::nets
}

proc scan_table {name} {
    stress::scan [tiny] [stress::read_table [file join $::cases $name.txt]] 1.2
}

proc summary {result} {
    list [format %.1f [dict get $result excess_mv]] [dict get $result device] [dict get $result pair]
}

proc terminals {devices name} {
    foreach device $devices {
        if {[dict get $device name] eq $name} {
            return [dict get $device terminals]
        }
    }
    error "device $name not found"
}

# flattening

test stress-1.1 {transistors and cap_cmim are found, wiring and load elements are not} -body {
    set names {}
    foreach device [tiny] {
        lappend names [dict get $device name]
    }
    lsort $names
} -result {xdut.xhold xdut.xp1.xcb xdut.xp1.xm1 xdut.xp1.xm2 xdut.xp1.xm3 xdut.xp2.xcb xdut.xp2.xm1 xdut.xp2.xm2 xdut.xp2.xm3}

test stress-1.2 {ports resolve to the parent net, inner nodes get the path, ground is 0} -body {
    terminals [tiny] xdut.xp1.xm1
} -result {d outa g xdut.xp1.gate s a b 0}

test stress-1.3 {continuation, upper case and spaced parameters are read} -body {
    list [terminals [tiny] xdut.xp2.xm2] [terminals [tiny] xdut.xp2.xm3]
} -result {{d xdut.xp2.gate g clk s vdd b vdd} {d xdut.xp2.bot g clk s 0 b 0}}

test stress-1.4 {cap_cmim terminals are the plates} -body {
    list [terminals [tiny] xdut.xp1.xcb] [terminals [tiny] xdut.xhold]
} -result {{plus xdut.xp1.gate minus xdut.xp1.bot} {plus outa minus 0}}

test stress-1.5 {the nodes a scan needs} -body {
    stress::nodes [tiny]
} -result {a b clk outa outb vdd xdut.xp1.bot xdut.xp1.gate xdut.xp2.bot xdut.xp2.gate}

# known answers

test stress-2.1 {an overstressed gate is found with its terminal pair and time} -body {
    set result [scan_table stress_gate_overdrive]
    list {*}[summary $result] [dict get $result time]
} -result {800.0 xdut.xp1.xm1 gs 1.0000000e-09}

test stress-2.2 {a wiring capacitor on a boosted node is not counted} -body {
    summary [scan_table stress_wiring]
} -result {-50.0 xdut.xp1.xm1 gs}

test stress-2.3 {a cap_cmim above the supply is caught} -body {
    summary [scan_table stress_cap]
} -result {400.0 xdut.xhold plus-minus}

test stress-2.4 {a reversed voltage counts by its magnitude} -body {
    summary [scan_table stress_reverse]
} -result {400.0 xdut.xp1.xcb plus-minus}

test stress-2.5 {the supply is taken as given} -body {
    set table [stress::read_table [file join $::cases stress_cap.txt]]
    format %.1f [dict get [stress::scan [tiny] $table 1.32] excess_mv]
} -result 280.0

# worst in both orders

test stress-3.1 {the worse of two devices is picked when it comes first} -body {
    summary [scan_table stress_order_a]
} -result {250.0 xdut.xp1.xm1 gs}

test stress-3.2 {the worse of two devices is picked when it comes second} -body {
    summary [scan_table stress_order_b]
} -result {250.0 xdut.xp2.xm1 gs}

test stress-3.3 {the worse of two cases is picked in either order} -body {
    set wiring [scan_table stress_wiring]
    set cap [scan_table stress_cap]
    list [stress::worst_case [dict create wiring $wiring cap $cap]] \
        [stress::worst_case [dict create cap $cap wiring $wiring]]
} -result {cap cap}

test stress-3.4 {devices are listed worst first} -body {
    lrange [lindex [dict get [scan_table stress_cap] devices] 0] 0 1
} -result {xdut.xhold plus-minus}

test stress-3.5 {the worst pair is picked when it is gate to drain, the second of three} -body {
    set result [scan_table stress_gate_drain]
    list {*}[summary $result] [dict get $result time]
} -result {500.0 xdut.xp1.xm1 gd 1.0000000e-09}

test stress-3.6 {the worst pair is picked when it is drain to source, the last of three} -body {
    summary [scan_table stress_drain_source]
} -result {300.0 xdut.xp1.xm3 ds}

# bad netlists

test stress-4.1 {an unbalanced .subckt fails} -body {
    tiny stress_unbalanced
} -returnCodes error -match glob -result {*stress_unbalanced.spice:6: .subckt inside .subckt pump*}

test stress-4.2 {an instance of an unknown subcircuit fails} -body {
    tiny stress_unknown
} -returnCodes error -match glob -result {*stress_unknown.spice:5: instance xp2 of unknown subcircuit pmup}

test stress-4.3 {a transistor with a missing terminal fails} -body {
    tiny stress_short_mos
} -returnCodes error -match glob -result {*sg13_lv_nmos instance xm1 has 3 nodes, expected 4 (d g s b)}

test stress-4.4 {a netlist with no judged device fails} -body {
    tiny stress_empty
} -returnCodes error -result {no transistor or cap_cmim found below xdut (tiny)}

test stress-4.5 {an empty netlist file fails} -setup {
    set path [makeFile "" empty.spice]
} -body {
    stress::read_netlists [list $path]
} -cleanup {
    removeFile empty.spice
} -returnCodes error -match glob -result {*empty.spice holds no subcircuit and no element}

test stress-4.6 {a .ends without .subckt fails} -body {
    stress::parse ".ends\n" inline
} -returnCodes error -result {inline:1: .ends without a .subckt}

test stress-4.7 {a missing netlist file fails} -body {
    stress::read_netlists [list [file join $::cases no_such.spice]]
} -returnCodes error -match glob -result {cannot read netlist *no_such.spice}

test stress-4.8 {a subcircuit defined twice fails} -body {
    set path [file join $::cases stress_tiny.spice]
    stress::read_netlists [list $path $path]
} -returnCodes error -match glob -result {*subcircuit pump is already defined at*}

test stress-4.9 {a top instance with the wrong port count fails} -body {
    set netlist [stress::read_netlists [list [file join $::cases stress_tiny.spice]]]
    stress::flatten $netlist tiny xdut {vdd 0 clk a b outa}
} -returnCodes error -result {instance xdut connects 6 nodes to tiny, which has 7 ports}

test stress-4.10 {a line that is not a SPICE card fails with its line number} -body {
    tiny stress_garbled
} -returnCodes error -match glob -result {*stress_garbled.spice:5: not a SPICE card: "1.0000000e-09 1.2000000e+00 1.1000000e+00"}

# bad waveforms

test stress-5.1 {a node missing from the waveforms fails} -setup {
    set path [makeFile "time v(vdd) v(clk)\n0 1.2 0\n" partial.txt]
} -body {
    stress::scan [tiny] [stress::read_table $path] 1.2
} -cleanup {
    removeFile partial.txt
} -returnCodes error -match glob -result {node * is missing from the waveforms}

test stress-5.2 {a garbled row fails} -setup {
    set path [makeFile "time v(a) v(b)\n0 1.2 0\n1e-9 1.2\n" garbled.txt]
} -body {
    stress::read_table $path
} -cleanup {
    removeFile garbled.txt
} -returnCodes error -match glob -result {*garbled.txt: row 2 has 2 values, expected 3}

test stress-5.3 {a non-numeric value fails} -setup {
    set path [makeFile "time v(a)\n0 nan\n" nan.txt]
} -body {
    stress::read_table $path
} -cleanup {
    removeFile nan.txt
} -returnCodes error -match glob -result {*nan.txt: row 1 holds "nan", not a finite number}

test stress-5.4 {a table with a header only fails} -setup {
    set path [makeFile "time v(a)\n" header.txt]
} -body {
    stress::read_table $path
} -cleanup {
    removeFile header.txt
} -returnCodes error -match glob -result {*header.txt holds no waveform rows}

test stress-5.5 {a missing table fails} -body {
    stress::read_table [file join $::cases no_such.txt]
} -returnCodes error -match glob -result {cannot read waveform table *no_such.txt}

test stress-5.6 {a bad supply value fails} -body {
    stress::scan [tiny] [stress::read_table [file join $::cases stress_cap.txt]] {}
} -returnCodes error -result {supply must be a positive number of volts, got ""}

test stress-5.7 {an overflowed value fails} -setup {
    set path [makeFile "time v(a)\n0 1e999\n" overflow.txt]
} -body {
    stress::read_table $path
} -cleanup {
    removeFile overflow.txt
} -returnCodes error -match glob -result {*overflow.txt: row 1 holds "1e999", not a finite number}

test stress-5.8 {a hex value fails} -setup {
    set path [makeFile "time v(a)\n0 0x10\n" hex.txt]
} -body {
    stress::read_table $path
} -cleanup {
    removeFile hex.txt
} -returnCodes error -match glob -result {*hex.txt: row 1 holds "0x10", not a finite number}

# flat extracted core

proc flat {{path ""}} {
    if {$path eq ""} {
        set path [file join $::cases stress_flat.spice]
    }
    stress::flatten [stress::read_netlists [list $path]] tiny xdut $::nets
}

proc sorted {counts} {
    lsort -stride 2 -index 0 $counts
}

test stress-6.1 {a flat core resolves its inner nets under the instance} -body {
    list [terminals [flat] xdut.x0] [terminals [flat] xdut.x3] [terminals [flat] xdut.x4]
} -result {{d outa g xdut.xp1_gate s a b 0} {d 0 g clk s xdut.xp1_bot b 0} {plus xdut.xp1_gate minus xdut.xp1_bot}}

test stress-6.2 {the nodes a scan needs, flat} -body {
    stress::nodes [flat]
} -result {a b clk outa outb vdd xdut.xp1_bot xdut.xp1_gate xdut.xp2_bot xdut.xp2_gate}

test stress-6.3 {a schematic net name is found in hierarchical and in flat form} -body {
    list [stress::net_name [stress::nodes [tiny]] xdut.xp1.gate] \
        [stress::net_name [stress::nodes [flat]] xdut.xp1.gate] \
        [stress::net_name [stress::nodes [flat]] XDUT.XP2.BOT] \
        [stress::net_name [stress::nodes [flat]] outa]
} -result {xdut.xp1.gate xdut.xp1_gate xdut.xp2_bot outa}

test stress-6.4 {a flat top level is found too} -body {
    stress::net_name {xdut_xp1_gate outa} xdut.xp1.gate
} -result xdut_xp1_gate

test stress-6.5 {a net in neither form fails} -body {
    stress::net_name [stress::nodes [flat]] xdut.xp1.boot_top
} -returnCodes error -result {node xdut.xp1.boot_top is not connected to any scanned device, in hierarchical or flat form}

test stress-6.6 {a net in both forms fails} -body {
    stress::net_name {xdut.xp1.gate xdut.xp1_gate} xdut.xp1.gate
} -returnCodes error -result {node xdut.xp1.gate matches xdut.xp1.gate and xdut.xp1_gate}

test stress-6.7 {the flat core holds the schematic's devices, counted by finger} -body {
    set schematic [stress::census [tiny]]
    set drawn [stress::census [flat]]
    list [sorted $schematic] [sorted $drawn] [stress::missing $drawn $schematic]
} -result {{cap_cmim 3 sg13_lv_nmos 6 sg13_lv_pmos 2} {cap_cmim 3 sg13_lv_nmos 6 sg13_lv_pmos 2} {}}

test stress-6.8 {a finger or a capacitor missing from the flat core is found} -setup {
    set channel [open [file join $::cases stress_flat.spice]]
    set text [read $channel]
    close $channel
    regsub -line {^X3 .*$} $text {} short_finger
    regsub -line {^X10 .*$} $text {} short_cap
    set finger_path [makeFile $short_finger stress_flat_finger.spice]
    set cap_path [makeFile $short_cap stress_flat_cap.spice]
} -body {
    set schematic [stress::census [tiny]]
    list [stress::missing [stress::census [flat $finger_path]] $schematic] \
        [stress::missing [stress::census [flat $cap_path]] $schematic]
} -cleanup {
    removeFile stress_flat_finger.spice
    removeFile stress_flat_cap.spice
} -result {{{sg13_lv_nmos: 5 of 6}} {{cap_cmim: 2 of 3}}}

test stress-6.9 {a census is taken below one instance only} -body {
    sorted [stress::census [tiny] xdut.xp1]
} -result {cap_cmim 1 sg13_lv_nmos 3 sg13_lv_pmos 1}

test stress-6.10 {a finger count that is not a whole number fails} -setup {
    set path [makeFile ".subckt tiny vdd vss clk a b outa outb\nxm1 outa clk a vss sg13_lv_nmos w=1u l=0.13u ng=1.5\n.ends tiny\n" fraction.spice]
} -body {
    set netlist [stress::read_netlists [list $path]]
    stress::flatten $netlist tiny xdut $::nets
} -cleanup {
    removeFile fraction.spice
} -returnCodes error -match glob -result {*fraction.spice:2: sg13_lv_nmos instance xm1 has ng=1.5, not a whole number}

test stress-6.11 {an overstressed gate is found on the flat core} -body {
    set result [stress::scan [flat] [stress::read_table [file join $::cases stress_flat_gate_overdrive.txt]] 1.2]
    list {*}[summary $result] [dict get $result time]
} -result {800.0 xdut.x0 gs 1.0000000e-09}

test stress-6.12 {a cap_cmim above the supply is caught on the flat core} -body {
    summary [stress::scan [flat] [stress::read_table [file join $::cases stress_flat_cap.txt]] 1.2]
} -result {400.0 xdut.x10 plus-minus}

test stress-6.13 {the flat core against hierarchical waveforms fails} -body {
    stress::scan [flat] [stress::read_table [file join $::cases stress_cap.txt]] 1.2
} -returnCodes error -match glob -result {node xdut.xp1_* is missing from the waveforms}

# top-level instances

proc cards_of {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    set cards {}
    foreach {number card} [stress::cards $text $path] {
        lappend cards $number [stress::words $card]
    }
    return $cards
}

test stress-7.1 {devices of named top-level instances} -setup {
    set path [makeFile "xdut vdd 0 clk a b outa outb tiny\nxother vdd 0 clk b a outb outa tiny\nrload outa 0 1meg\n" top.spice]
} -body {
    set netlist [stress::read_netlists [list [file join $::cases stress_tiny.spice] $path]]
    set devices [stress::instances $netlist {xdut}]
    list [llength $devices] [terminals $devices xdut.xp1.xm1] \
        [llength [stress::instances $netlist {xdut xother}]]
} -cleanup {
    removeFile top.spice
} -result {9 {d outa g xdut.xp1.gate s a b 0} 18}

test stress-7.2 {a missing top-level instance fails} -setup {
    set path [makeFile "xdut vdd 0 clk a b outa outb tiny\nrload outa 0 1meg\n" top.spice]
} -body {
    set netlist [stress::read_netlists [list [file join $::cases stress_tiny.spice] $path]]
    stress::instances $netlist {xdut rload xcore}
} -cleanup {
    removeFile top.spice
} -returnCodes error -result {no subcircuit instance rload at the top level}

# ports of the wire-load subcircuit, and its instance at deck level with every
# port on the net of the same name
proc wire_ports {} {
    foreach {number card} [cards_of [file join $::root benches wires.spice]] {
        if {[lrange $card 0 1] eq {.subckt toplevel_wires}} {
            return [lrange $card 2 end]
        }
    }
    error "benches/wires.spice defines no toplevel_wires"
}

proc wires_card {} {
    list xwires {*}[lmap port [wire_ports] {expr {$port eq "vss" ? 0 : $port}}] toplevel_wires
}

test stress-7.3 {the deck-level top level of the benches is ip/thrumboot.spice written out, with the wire loads} -body {
    set wrapped {}
    set nets {}
    set inside 0
    foreach {number card} [cards_of [file join $::root ip thrumboot.spice]] {
        switch -- [lindex $card 0] {
            .subckt {
                set inside 1
                lappend nets {*}[lrange $card 2 end]
            }
            .ends {set inside 0}
            default {
                if {$inside} {
                    lappend wrapped [lmap word $card {expr {$word eq "vss" ? 0 : $word}}]
                    lappend nets {*}[lrange $card 1 end-1]
                }
            }
        }
    }
    set strays {}
    foreach port [wire_ports] {
        if {$port ni $nets} {
            lappend strays $port
        }
    }
    lappend wrapped [wires_card]
    set written {}
    foreach {number card} [cards_of [file join $::root benches toplevel.spice]] {
        lappend written $card
    }
    list [llength $wrapped] [expr {[lsort $wrapped] eq [lsort $written]}] $strays
} -result {3 1 {}}

test stress-7.4 {the clkgen bench loads clkgen with the top level, the core on its own supply} -body {
    set top {}
    foreach {number card} [cards_of [file join $::root benches toplevel.spice]] {
        lappend top $card
    }
    set bench {}
    set core {}
    set included 0
    foreach {number card} [cards_of [file join $::root benches clkgen.sp]] {
        if {$card eq {.include benches/wires.spice}} {
            set included 1
        }
        if {[lindex $card 0] eq "xcore"} {
            set core [lindex $card 1]
        }
        if {[regexp {^(xclk|xcore|xwires|cw_\S+)$} [lindex $card 0]]} {
            lappend bench [lmap word $card {expr {$word eq "vddcore" ? "vdd" : $word}}]
        }
    }
    list [llength $bench] [expr {[lsort $bench] eq [lsort $top]}] $core $included
} -result {3 1 vddcore 1}

# the power bench's block instances and wire loads with their supply nodes read
# as vdd, where a supply node is one fed from vdd through a 0 V source
proc power_top {path} {
    set cards [cards_of $path]
    set supplies {}
    foreach {number card} $cards {
        if {[string index [lindex $card 0] 0] eq "v" && [lindex $card 1] eq "vdd"
                && [lrange $card 3 end] in {0 {dc 0}}} {
            lappend supplies [lindex $card 2]
        }
    }
    set bench {}
    set blocks {}
    set included 0
    foreach {number card} $cards {
        if {$card eq {.include benches/wires.spice}} {
            set included 1
        }
        if {[lindex $card 0] in {xclk xcore}} {
            lappend blocks [lindex $card 0] [lindex $card 1]
        }
        if {[regexp {^(xclk|xcore|xwires|cw_\S+)$} [lindex $card 0]]} {
            lappend bench [lmap word $card {expr {$word in $supplies ? "vdd" : $word}}]
        }
    }
    set top {}
    foreach {number card} [cards_of [file join $::root benches toplevel.spice]] {
        lappend top $card
    }
    list [llength $bench] [expr {[lsort $bench] eq [lsort $top]}] $blocks $included
}

proc power_edited {pattern replacement} {
    set channel [open [file join $::root benches power.sp]]
    set text [read $channel]
    close $channel
    if {![regsub -line $pattern $text $replacement text]} {
        error "benches/power.sp holds no line matching $pattern"
    }
    makeFile $text power_edited.sp
}

test stress-7.5 {the power bench holds the top level, each block on its own supply from vdd} -body {
    power_top [file join $::root benches power.sp]
} -result {3 1 {xclk vddclkgen xcore vddcore} 1}

test stress-7.6 {a power bench card that differs from the top level fails} -body {
    list [power_top [power_edited {^(xcore \S+ 0 trk bot) inp inn} {\1 inn inp}]] \
        [power_top [power_edited {^xwires 0 trk bot} {xwires 0 bot trk}]]
} -cleanup {
    removeFile power_edited.sp
} -result {{3 0 {xclk vddclkgen xcore vddcore} 1} {3 0 {xclk vddclkgen xcore vddcore} 1}}

test stress-7.7 {a block supply not fed from vdd through 0 V fails} -body {
    list [power_top [power_edited {^(vcore vdd vddcore) 0} {\1 1m}]] \
        [power_top [power_edited {^vcore vdd} {vcore vddc}]] \
        [power_top [power_edited {^xcore vddcore} {xcore vdd}]]
} -cleanup {
    removeFile power_edited.sp
} -result {{3 0 {xclk vddclkgen xcore vddcore} 1} {3 0 {xclk vddclkgen xcore vddcore} 1} {3 1 {xclk vddclkgen xcore vdd} 1}}

test stress-7.8 {a missing power bench fails} -body {
    power_top [file join $::cases no_such.sp]
} -returnCodes error -match glob -result {couldn't open *no_such.sp*}

# device count against the schematic

proc outer {{extra ""}} {
    set path [makeFile ".subckt outer vdd vss clk a b outa outb\nxdut vdd vss clk a b outa outb tiny\n$extra.ends outer\n" outer.spice]
    stress::read_netlists [list [file join $::cases stress_tiny.spice] $path]
}

proc deck {core {lines ""}} {
    set path [makeFile "xdut vdd 0 clk a b outa outb tiny\n$lines" deck.spice]
    stress::instances [stress::read_netlists [list $core $path]] [list xdut {*}[regexp -all -inline {^x\S+} $lines]]
}

proc without {pattern} {
    set channel [open [file join $::cases stress_flat.spice]]
    set text [read $channel]
    close $channel
    regsub -line $pattern $text {} text
    makeFile $text short.spice
}

test stress-8.1 {the complete flat core has nothing short} -body {
    stress::shortfall [deck [file join $::cases stress_flat.spice]] [outer] outer
} -cleanup {
    removeFile outer.spice
    removeFile deck.spice
} -result {}

test stress-8.2 {a flat core one finger short fails} -body {
    stress::shortfall [deck [without {^X3 .*$}]] [outer] outer
} -cleanup {
    removeFile outer.spice
    removeFile deck.spice
    removeFile short.spice
} -result {{xdut sg13_lv_nmos: 5 of 6}}

test stress-8.3 {a flat core one cap_cmim short fails} -body {
    stress::shortfall [deck [without {^X10 .*$}]] [outer] outer
} -cleanup {
    removeFile outer.spice
    removeFile deck.spice
    removeFile short.spice
} -result {{xdut cap_cmim: 2 of 3}}

test stress-8.4 {a block of the top cell left out of the deck fails} -body {
    stress::shortfall [deck [file join $::cases stress_flat.spice]] \
        [outer "xother vdd vss clk b a outb outa tiny\n"] outer
} -cleanup {
    removeFile outer.spice
    removeFile deck.spice
} -result {{xother cap_cmim: 0 of 3} {xother sg13_lv_nmos: 0 of 6} {xother sg13_lv_pmos: 0 of 2}}

test stress-8.5 {a device placed in the top cell itself is counted} -body {
    stress::shortfall [deck [file join $::cases stress_flat.spice]] \
        [outer "xtop outa vss cap_cmim w=5u l=5u\n"] outer
} -cleanup {
    removeFile outer.spice
    removeFile deck.spice
} -result {{outer cap_cmim: 3 of 4}}

test stress-8.6 {extra devices are not a shortfall} -body {
    stress::shortfall [deck [file join $::cases stress_flat.spice] "xspare vdd 0 clk a b outa outb tiny\n"] \
        [outer] outer
} -cleanup {
    removeFile outer.spice
    removeFile deck.spice
} -result {}

test stress-8.7 {an unknown top cell fails} -body {
    stress::shortfall [deck [file join $::cases stress_flat.spice]] [outer] thrumboot
} -cleanup {
    removeFile outer.spice
    removeFile deck.spice
} -returnCodes error -result {subcircuit thrumboot is not defined in the schematic}

# the project's own schematic and deck-level top level

proc schematic {} {
    lsort [glob -directory [file join $::root ip] *.spice]
}

proc core_without {name} {
    set channel [open [file join $::root ip core.spice]]
    set text [read $channel]
    close $channel
    regsub -line "^$name .*\$" $text {} text
    makeFile $text core_short.spice
}

proc simulated {core} {
    set paths [list [file join $::root ip clkgen.spice] [file join $::root ip bootswitch.spice] $core \
        [file join $::root benches toplevel.spice]]
    stress::instances [stress::read_netlists $paths] {xclk xcore}
}

# the core of ip/ written out as an extraction would: flat, one card a finger,
# xswp/gate as xswp_gate; drop names a device, or one finger of it with a trailing /1
proc flat_core {{drop ""}} {
    set paths [list [file join $::root ip core.spice] [file join $::root ip bootswitch.spice]]
    set ports {vdd vss trk bot inp inn outp outn}
    set devices [stress::flatten [stress::read_netlists $paths] core xcore $ports]
    set text ".subckt core $ports\n"
    set count 0
    foreach device $devices {
        set name [dict get $device name]
        set fingers [dict get $device fingers]
        if {$name eq $drop} continue
        if {"$name/1" eq $drop} {
            incr fingers -1
        }
        set nodes {}
        foreach {terminal node} [dict get $device terminals] {
            if {[string match xcore.* $node]} {
                set node [string map {. _} [string range $node 6 end]]
            }
            lappend nodes [expr {$node eq "0" ? "vss" : $node}]
        }
        for {set finger 0} {$finger < $fingers} {incr finger} {
            append text "X$count [join $nodes] [dict get $device model] w=1u l=0.13u\n"
            incr count
        }
    }
    append text "Cw0 xswp_gate vss 1.5e-15\n.ends core\n"
    makeFile $text core_flat.spice
}

test stress-9.1 {the benches' top level holds every device of ip/} -body {
    stress::shortfall [simulated [file join $::root ip core.spice]] [stress::read_netlists [schematic]] thrumboot
} -result {}

test stress-9.2 {a core without one hold-capacitor unit fails} -body {
    stress::shortfall [simulated [core_without xchp4]] [stress::read_netlists [schematic]] thrumboot
} -cleanup {
    removeFile core_short.spice
} -result {{xcore cap_cmim: 9 of 10}}

test stress-9.3 {a core without one bottom-plate switch fails by its three fingers} -body {
    stress::shortfall [simulated [core_without xbotn]] [stress::read_netlists [schematic]] thrumboot
} -cleanup {
    removeFile core_short.spice
} -result {{xcore sg13_lv_nmos: 27 of 30}}

test stress-9.4 {the flat, extracted-style core of ip/ has nothing short} -body {
    set devices [simulated [flat_core]]
    list [stress::shortfall $devices [stress::read_netlists [schematic]] thrumboot] \
        [stress::net_name [stress::nodes $devices] xcore.xswn.boot_top]
} -cleanup {
    removeFile core_flat.spice
} -result {{} xcore.xswn_boot_top}

test stress-9.5 {the flat core without one bootstrap capacitor fails} -body {
    stress::shortfall [simulated [flat_core xcore.xswn.xcb]] [stress::read_netlists [schematic]] thrumboot
} -cleanup {
    removeFile core_flat.spice
} -result {{xcore cap_cmim: 9 of 10}}

test stress-9.6 {the flat core one finger short of a bottom-plate switch fails} -body {
    stress::shortfall [simulated [flat_core xcore.xbotp/1]] [stress::read_netlists [schematic]] thrumboot
} -cleanup {
    removeFile core_flat.spice
} -result {{xcore sg13_lv_nmos: 29 of 30}}

# stress bench without its environment

test bench-1.1 {the stress bench fails and prints no figure outside signoff} -body {
    set status [catch {
        exec env -u SIGNOFF_DIR -u SIGNOFF_NETLIST -u SIGNOFF_HEADER -u SIGNOFF_VDD \
            [info nameofexecutable] [file join $::root benches stress.tcl] 2>@1
    } output]
    list $status [regexp -line {^excess_mv\s*=} $output]
} -result {1 0}

test bench-1.2 {the stress bench fails before any simulation when the flat core lacks a device} -setup {
    set text ""
    foreach path [list [file join $::root ip clkgen.spice] [flat_core xcore.xchp4]] {
        set channel [open $path]
        append text [read $channel] \n
        close $channel
    }
    set netlist [makeFile $text netlist.spice]
    set header [makeFile "" header.spice]
    set directory [makeDirectory bench]
} -body {
    set status [catch {
        exec env SIGNOFF_DIR=$directory SIGNOFF_HEADER=$header SIGNOFF_NETLIST=$netlist \
            SIGNOFF_VDD=1.2 SIGNOFF_CORNER=tt \
            [info nameofexecutable] [file join $::root benches stress.tcl] 2>@1
    } output]
    list $status [regexp -line {^excess_mv\s*=} $output] [glob -nocomplain -directory $directory *] \
        [regexp -line -inline {lacks devices of the schematic: .*$} $output]
} -cleanup {
    removeFile core_flat.spice
    removeFile netlist.spice
    removeFile header.spice
    removeDirectory bench
} -result {1 0 {} {{lacks devices of the schematic: xcore cap_cmim: 9 of 10}}}

test bench-1.3 {the stress bench passes the device count of a complete flat core} -setup {
    set text ""
    foreach path [list [file join $::root ip clkgen.spice] [flat_core]] {
        set channel [open $path]
        append text [read $channel] \n
        close $channel
    }
    set netlist [makeFile $text netlist.spice]
    set header [makeFile "" header.spice]
    set directory [makeDirectory bench]
} -body {
    # the empty header leaves ngspice without models, so the bench stops at its
    # first simulation, after the count
    set status [catch {
        exec env SIGNOFF_DIR=$directory SIGNOFF_HEADER=$header SIGNOFF_NETLIST=$netlist \
            SIGNOFF_VDD=1.2 SIGNOFF_CORNER=tt \
            [info nameofexecutable] [file join $::root benches stress.tcl] 2>@1
    } output]
    list $status [regexp {lacks devices} $output] [regexp -line -inline {^xcore devices by finger: .*$} $output] \
        [regexp -line {^excess_mv\s*=} $output]
} -cleanup {
    removeFile core_flat.spice
    removeFile netlist.spice
    removeFile header.spice
    removeDirectory bench
} -result {1 0 {{xcore devices by finger: sg13_lv_nmos 30 cap_cmim 10 sg13_lv_pmos 18}} 0}

cleanupTests
