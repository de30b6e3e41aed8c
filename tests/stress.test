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

proc power_edited {pattern replacement {bench power.sp}} {
    set channel [open [file join $::root benches $bench]]
    set text [read $channel]
    close $channel
    if {![regsub -line $pattern $text $replacement text]} {
        error "benches/$bench holds no line matching $pattern"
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

test stress-7.9 {the 1 MS/s power bench holds the top level, each block on its own supply from vdd} -body {
    power_top [file join $::root benches power_1m.sp]
} -result {3 1 {xclk vddclkgen xcore vddcore} 1}

test stress-7.10 {a 1 MS/s power bench card that differs from the top level or its supply fails} -body {
    list [power_top [power_edited {^(xcore \S+ 0 trk bot) inp inn} {\1 inn inp} power_1m.sp]] \
        [power_top [power_edited {^(vclkgen vdd vddclkgen) 0} {\1 1m} power_1m.sp]]
} -cleanup {
    removeFile power_edited.sp
} -result {{3 0 {xclk vddclkgen xcore vddcore} 1} {3 0 {xclk vddclkgen xcore vddcore} 1}}

# stimulus file that a deck includes, of the 250 kS/s and 1 MS/s ones
proc stimulus_of {path} {
    set found {}
    foreach {number card} [cards_of $path] {
        if {[lindex $card 0] eq ".include" && [regexp {stimulus\S*\.spice$} [lindex $card 1]]} {
            lappend found [lindex $card 1]
        }
    }
    return $found
}

test stress-7.11 {the power benches run at their own rate} -body {
    list [stimulus_of [file join $::root benches power.sp]] [stimulus_of [file join $::root benches power_1m.sp]]
} -result {benches/stimulus.spice benches/stimulus_1m.spice}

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

# clock rates

# a SPICE time with an n or u suffix, in seconds
proc seconds_of {text} {
    if {![regexp {^([-+0-9.e]+)(n|u)?$} $text -> number suffix]} {
        error "not a time: $text"
    }
    expr {$number * ($suffix eq "n" ? 1e-9 : $suffix eq "u" ? 1e-6 : 1.0)}
}

# edge starts of the vclk pulse in benches/NAME over a stop time, as {time rise|fall}
proc clock_edges {name stop} {
    set channel [open [file join $::root benches $name]]
    set text [read $channel]
    close $channel
    if {![regexp -line {^vclk\s+clks\s+0\s+pulse\(([^)]*)\)} $text -> arguments]} {
        error "benches/$name holds no vclk pulse"
    }
    lassign $arguments low high delay rise fall width period
    lassign [lmap value [list $delay $rise $width $period] {seconds_of $value}] delay rise width period
    set edges {}
    for {set start $delay} {$start < $stop} {set start [expr {$start + $period}]} {
        lappend edges [list $start rise] [list [expr {$start + $rise + $width}] fall]
    }
    return $edges
}

# each en edge of a rate's enable case by the clk edge that it is 1 ns from:
# {fall|rise before|after rising|falling}; an edge with no clk edge 1 ns away fails
proc enable_placement {rate} {
    set timing [stress::timing $rate]
    set edges [clock_edges [dict get $timing clock] 1e-4]
    set placement {}
    foreach {time level} [dict get $timing enable] {
        set found ""
        foreach edge $edges {
            lassign $edge start kind
            set offset [expr {($time - $start) * 1e9}]
            if {abs(abs($offset) - 1.0) < 1e-3} {
                set found [list [expr {$level eq "0" ? "fall" : "rise"}] \
                    [expr {$offset < 0 ? "before" : "after"}] [expr {$kind eq "rise" ? "rising" : "falling"}]]
            }
        }
        if {$found eq ""} {
            error "en edge at $time s lies 1 ns from no clk edge of [dict get $timing clock]"
        }
        lappend placement $found
    }
    return $placement
}

test stress-10.1 {the 250 kS/s cases keep their stimulus} -body {
    set expected {
        powerup {supply {pwl(0 0 1u {vdd})} enable {{vdd}} edges {}
            inp {pulse(1.0 0.2 3.1u 2n 2n 3.998u 8u)} inn {pulse(0.2 1.0 3.1u 2n 2n 3.998u 8u)}
            ic {} nodeset {} stop 13u start uic}
        startup {supply {{vdd}} enable {{vdd}} edges {} inp 1.0 inn 0.2
            ic {v(xcore.a)=0 v(xcore.b)=0 v(outp)=0.2 v(outn)=1.0} nodeset {v(trk)=0 v(bot)={vdd}}
            stop 10u start {}}
        steps {supply {{vdd}} enable {{vdd}} edges {}
            inp {pulse(1.0 0.2 3.1u 2n 2n 3.998u 8u)} inn {pulse(0.2 1.0 3.1u 2n 2n 3.998u 8u)}
            ic {v(outp)=0.2 v(outn)=1.0} nodeset {v(trk)=0 v(bot)={vdd}} stop 17u start {}}
        enable {supply {{vdd}}
            enable {pwl(0 {vdd} 2.0990e-06 {vdd} 2.1010e-06 0 4.1010e-06 0 4.1030e-06 {vdd} 6.1010e-06 {vdd} 6.1030e-06 0 8.0990e-06 0 8.1010e-06 {vdd})}
            edges {2.099e-6 4.101e-6 6.101e-6 8.099e-6}
            inp {pulse(1.0 0.2 3.1u 2n 2n 3.998u 8u)} inn {pulse(0.2 1.0 3.1u 2n 2n 3.998u 8u)}
            ic {v(outp)=0.2 v(outn)=1.0} nodeset {v(trk)=0 v(bot)={vdd}} stop 13u start {}}
    }
    set cases [stress::cases 250k {xcore.a xcore.b}]
    set differences {}
    dict for {name setup} $expected {
        dict for {key value} $setup {
            if {[dict get $cases $name $key] ne $value} {
                lappend differences "$name $key: [dict get $cases $name $key]"
            }
        }
    }
    list [dict keys $cases] $differences
} -result {{powerup startup steps enable runt} {}}

test stress-10.2 {the 250 kS/s enable deck is written as before} -body {
    set includes [dict create header h.spice cells c.spice top t.spice wires w.spice load l.spice \
        clock benches/clock.spice harness r.spice]
    stress::deck stress enable [dict get [stress::cases 250k {}] enable] {outp xcore.a} $includes
} -result {thrumboot stress: enable
.include h.spice
.include c.spice
.include t.spice
.include w.spice
.include l.spice

vdd vdd 0 {vdd}
.include benches/clock.spice
ven ens 0 pwl(0 {vdd} 2.0990e-06 {vdd} 2.1010e-06 0 4.1010e-06 0 4.1030e-06 {vdd} 6.1010e-06 {vdd} 6.1030e-06 0 8.0990e-06 0 8.1010e-06 {vdd})
xen_points1 edge_points delay=2.0990e-06 period=1
xen_points2 edge_points delay=4.1010e-06 period=1
xen_points3 edge_points delay=6.1010e-06 period=1
xen_points4 edge_points delay=8.0990e-06 period=1
vinp inps 0 pulse(1.0 0.2 3.1u 2n 2n 3.998u 8u)
vinn inns 0 pulse(0.2 1.0 3.1u 2n 2n 3.998u 8u)
.include r.spice
.ic v(outp)=0.2
.ic v(outn)=1.0
.nodeset v(trk)=0
.nodeset v(bot)={vdd}

.control
save v(outp) v(xcore.a)
tran 20n 13u
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata enable.txt v(outp) v(xcore.a)
quit 0
.endc
.end
}

test stress-10.3 {each rate names its own clock, and the decks include it} -body {
    set clocks {}
    foreach rate {250k 1m} {
        set clock [dict get [stress::timing $rate] clock]
        set includes [dict create header h cells c top t wires w load l clock benches/$clock harness r]
        set lines {}
        dict for {name setup} [stress::cases $rate {}] {
            lappend lines [lsearch -all -inline [split [stress::deck stress $name $setup {} $includes] \n] {.include benches/clock*}]
        }
        lappend clocks $rate [lsort -unique $lines]
    }
    return $clocks
} -result {250k {{{.include benches/clock.spice}}} 1m {{{.include benches/clock_1m.spice}}}}

test stress-10.4 {en edges lie 1 ns before and after both clk edges at either rate} -body {
    list [enable_placement 250k] [enable_placement 1m]
} -result {{{fall before falling} {rise after rising} {fall after falling} {rise before rising}} {{fall before falling} {rise after rising} {fall after falling} {rise before rising}}}

# each en edge of a rate's runt case as {rise|fall N before|after rising|falling},
# N in whole ns from the nearest clk edge, or {rise|fall in track|hold} where
# none lies within 20 ns
proc runt_placement {rate} {
    set timing [stress::timing $rate]
    set edges [clock_edges [dict get $timing clock] 1e-4]
    set placement {}
    foreach {time level} [dict get $timing runt] {
        set kind [expr {$level eq "0" ? "fall" : "rise"}]
        set found [list $kind in track]
        foreach edge $edges {
            lassign $edge start clock
            set offset [expr {($time - $start) * 1e9}]
            if {abs($offset) < 20} {
                set found [list $kind [expr {round(abs($offset))}] [expr {$offset < 0 ? "before" : "after"}] \
                    [expr {$clock eq "rise" ? "rising" : "falling"}]]
                break
            }
            if {$start < $time && $clock eq "fall"} {
                set found [list $kind in hold]
            } elseif {$start < $time} {
                set found [list $kind in track]
            }
        }
        lappend placement $found
    }
    return $placement
}

test stress-10.10 {the runt case opens gate pulses of 1 to 6 ns at either rate} -body {
    list [runt_placement 250k] [runt_placement 1m]
} -result [lrepeat 2 {{fall 1 after rising} {rise 1 before falling} {fall 2 after rising} {rise 2 before falling} {fall 3 after rising} {rise 3 before falling} {fall 4 after rising} {rise 4 before falling} {fall in hold} {rise 5 before falling} {fall in hold} {rise 6 before falling}}]

test stress-10.11 {the runt case starts with en high and holds each level between its edges} -body {
    set setup [dict get [stress::cases 250k {}] runt]
    list [lrange [dict get $setup edges] 0 2] [string range [dict get $setup enable] 0 70] [dict get $setup stop]
} -result {{0.101e-6 2.099e-6 4.102e-6} {pwl(0 {vdd} 1.0100e-07 {vdd} 1.0300e-07 0 2.0990e-06 0 2.1010e-06 {vdd}} 23u}

test stress-10.12 {an en edge that five digits would move fails} -body {
    stress::enable_source "{vdd}" {12.1035e-6 0}
} -returnCodes error -result {en edge at 12.1035e-6 s does not fit the pwl's five digits}

test stress-10.13 {en edges on whole nanoseconds are written as given} -body {
    stress::enable_source 0 {22.094e-6 {{vdd}}}
} -result {pwl(0 0 2.2094e-05 0 2.2096e-05 {vdd})}

test stress-10.5 {en edge points follow the en edges of the 1 MS/s enable case} -body {
    set setup [dict get [stress::cases 1m {}] enable]
    list [dict get $setup edges] [dict get $setup enable]
} -result {{0.349e-6 1.101e-6 1.351e-6 2.099e-6} {pwl(0 {vdd} 3.4900e-07 {vdd} 3.5100e-07 0 1.1010e-06 0 1.1030e-06 {vdd} 1.3510e-06 {vdd} 1.3530e-06 0 2.0990e-06 0 2.1010e-06 {vdd})}}

test stress-10.6 {the input swaps in the middle of every hold, at either rate} -body {
    set report {}
    foreach rate {250k 1m} {
        set timing [stress::timing $rate]
        set edges [clock_edges [dict get $timing clock] 1e-4]
        set hold_start [lindex $edges 1 0]
        set hold_end [lindex $edges 2 0]
        set clock_period [expr {[lindex $edges 2 0] - [lindex $edges 0 0]}]
        lassign [lmap value [dict get $timing swap] {seconds_of $value}] delay width period
        lappend report $rate [expr {round(($delay - ($hold_start + $hold_end) / 2) * 1e10) / 10.0}] \
            [expr {round(($width + 2e-9 - $clock_period) * 1e10) / 10.0}] [expr {round($period / $clock_period * 1e3) / 1e3}]
    }
    return $report
} -result {250k 0.0 0.0 2.0 1m 0.0 0.0 2.0}

test stress-10.7 {every 1 MS/s case covers as many clock periods as its 250 kS/s twin, and at most twice as many} -body {
    set slow [dict get [stress::timing 250k] stop]
    set fast [dict get [stress::timing 1m] stop]
    set report {}
    dict for {name stop} $slow {
        set ratio [expr {[seconds_of [dict get $fast $name]] / 1e-6 / ([seconds_of $stop] / 4e-6)}]
        lappend report $name [expr {$ratio >= 1.0 && $ratio <= 2.0}]
    }
    return $report
} -result {powerup 1 startup 1 steps 1 enable 1 runt 1}

test stress-10.8 {an unknown rate fails} -body {
    stress::cases 2m {}
} -returnCodes error -result {unknown clock rate "2m", expected 250k or 1m}

test stress-10.9 {a deck with an include missing fails} -body {
    stress::deck stress steps [dict get [stress::cases 1m {}] steps] {} \
        [dict create header h cells c top t wires w load l harness r]
} -returnCodes error -result {no clock file for the deck}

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

# the flat core and clkgen as one netlist, an empty header and a run folder
proc bench_setup {} {
    set text ""
    foreach path [list [file join $::root ip clkgen.spice] [flat_core]] {
        set channel [open $path]
        append text [read $channel] \n
        close $channel
    }
    list [makeFile $text netlist.spice] [makeFile "" header.spice] [makeDirectory bench]
}

proc bench_cleanup {} {
    removeFile core_flat.spice
    removeFile netlist.spice
    removeFile header.spice
    removeDirectory bench
}

test bench-1.4 {the stress bench fails on a rate it does not know before any simulation} -setup {
    lassign [bench_setup] netlist header directory
} -body {
    set status [catch {
        exec env SIGNOFF_DIR=$directory SIGNOFF_HEADER=$header SIGNOFF_NETLIST=$netlist \
            SIGNOFF_VDD=1.2 SIGNOFF_CORNER=tt \
            [info nameofexecutable] [file join $::root benches stress.tcl] 2m 2>@1
    } output]
    list $status [regexp -line {^excess_mv\s*=} $output] [glob -nocomplain -directory $directory *] \
        [regexp -inline {unknown clock rate[^,]*} $output]
} -cleanup {
    bench_cleanup
} -result {1 0 {} {{unknown clock rate "2m"}}}

# title and clock include of the first deck that the bench writes; the empty
# header leaves ngspice without models, so the bench stops at that deck
proc first_deck {args} {
    lassign [bench_setup] netlist header directory
    try {
        catch {
            exec env SIGNOFF_DIR=$directory SIGNOFF_HEADER=$header SIGNOFF_NETLIST=$netlist \
                SIGNOFF_VDD=1.2 SIGNOFF_CORNER=tt \
                [info nameofexecutable] [file join $::root benches stress.tcl] {*}$args 2>@1
        } output
        set path [file join $directory powerup.sp]
        if {![file readable $path]} {
            error "no powerup deck written: $output"
        }
        set channel [open $path]
        set lines [split [read $channel] \n]
        close $channel
    } finally {
        bench_cleanup
    }
    list [lindex $lines 0] [file tail [lindex [lsearch -inline $lines {.include *clock*}] 1]] \
        [regexp -line {^excess_mv\s*=} $output]
}

test bench-1.5 {the stress bench writes its decks with the 250 kS/s clock unless told the rate} -body {
    list [first_deck] [first_deck 250k]
} -result {{{thrumboot stress: powerup} clock.spice 0} {{thrumboot stress: powerup} clock.spice 0}}

test bench-1.6 {the stress bench at 1m writes its decks with the 1 MS/s clock} -body {
    first_deck 1m
} -result {{thrumboot stress_1m: powerup} clock_1m.spice 0}

cleanupTests
