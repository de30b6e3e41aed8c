package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root tcl wires.tcl]

proc case {name} {
    file join $::cases $name.spice
}

proc text_of {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc leaves {{core ""}} {
    if {$core eq ""} {
        set core [case wires_core]
    }
    dict create core [wires::read_cell $core core] clkgen [wires::read_cell [case wires_clkgen] clkgen]
}

proc wiring {{macro ""} {core ""}} {
    if {$macro eq ""} {
        set macro [case wires_macro]
    }
    wires::wiring [wires::read_cell $macro thrumboot] [wires::instances [case wires_top] thrumboot] [leaves $core]
}

# wire of each net in fF, in the port order of toplevel_wires
proc wire_ff {wiring} {
    set values {}
    foreach net $wires::nets {
        lappend values [format %.3f [expr {[lindex [dict get $wiring $net] 2] * 1e15}]]
    }
    return $values
}

proc variant {name map} {
    makeFile [string map $map [text_of [case $name]]] variant.spice
}

# the command line on copies named as build/extracted names them
proc run_script {folder {output wires.spice}} {
    set status [catch {
        exec [info nameofexecutable] [file join $::root tcl wires.tcl] [file join $folder $output] \
            [file join $folder thrumboot.spice] [case wires_top] \
            [file join $folder core.spice] [file join $folder clkgen.spice] 2>@1
    } message]
    list $status $message
}

proc extracted_folder {} {
    set folder [makeDirectory extracted]
    file copy -force [case wires_macro] [file join $folder thrumboot.spice]
    file copy -force [case wires_core] [file join $folder core.spice]
    file copy -force [case wires_clkgen] [file join $folder clkgen.spice]
    return $folder
}

# cards of a file as word lists
proc cards_of {path} {
    set cards {}
    foreach {number card} [stress::cards [text_of $path] $path] {
        lappend cards [stress::words $card]
    }
    return $cards
}

# reading

test wires-1.1 {ports and what each capacitor attaches, in every unit form, once on each net} -body {
    set cell [wires::read_cell [case wires_core] core]
    set attached {}
    foreach net {trk bot inp inn outp outn xswp_gate} {
        lappend attached [format %.3f [expr {[dict get $cell attached $net] * 1e15}]]
    }
    list [dict get $cell ports] $attached
} -result {{vdd vss trk bot inp inn outp outn} {10.000 4.000 1.500 1.500 12.000 13.000 2.800}}

test wires-1.2 {a continuation, upper case and fF are read} -body {
    set cell [wires::read_cell [case wires_macro] thrumboot]
    list [format %.3f [expr {[dict get $cell attached outp] * 1e15}]] \
        [format %.3f [expr {[dict get $cell attached outn] * 1e15}]] \
        [format %.3f [expr {[dict get $cell attached clk] * 1e15}]]
} -result {13.250 14.000 2.250}

test wires-1.3 {a capacitor from a net to itself attaches nothing} -body {
    format %.3f [expr {[dict get [wires::read_cell [case wires_macro] thrumboot] attached trk] * 1e15}]
} -result 19.500

test wires-1.4 {instances of the top cell with their nets} -body {
    dict get [wires::instances [case wires_top] thrumboot] instances
} -result {{xclk clkgen {vdd vss en clk trk bot}} {xcore core {vdd vss trk bot inp inn outp outn}}}

# known answer

test wires-2.1 {each net's wiring is the macro's less the leaves'} -body {
    wire_ff [wiring]
} -result {6.500 4.250 1.500 2.000 3.000 2.750 1.250 1.000}

test wires-2.2 {macro and leaf parts are kept beside the wire} -body {
    lmap value [lrange [dict get [wiring] trk] 0 1] {format %.3f [expr {$value * 1e15}]}
} -result {19.500 13.000}

test wires-2.3 {a leaf port on another top-level net is subtracted there} -setup {
    set path [makeFile ".subckt thrumboot vdd vss en clk inp inn outp outn\nxclk vdd vss en clk bot trk clkgen\nxcore vdd vss trk bot inp inn outp outn core\n.ends thrumboot\n" top.spice]
} -body {
    set wiring [wires::wiring [wires::read_cell [case wires_macro] thrumboot] \
        [wires::instances $path thrumboot] [leaves]]
    lrange [wire_ff $wiring] 0 1
} -cleanup {
    removeFile top.spice
} -result {8.000 2.750}

# bad inputs

test wires-3.1 {a missing netlist fails} -body {
    wires::read_cell [case no_such] core
} -returnCodes error -match glob -result {cannot read netlist *no_such.spice}

test wires-3.2 {a net missing from the macro fails} -setup {
    set path [makeFile [regsub -all {\men\M} [text_of [case wires_macro]] enable] variant.spice]
} -body {
    wiring $path
} -cleanup {
    removeFile variant.spice
} -returnCodes error -result {net en is missing from the extracted macro}

test wires-3.3 {a garbled capacitor fails with its line} -body {
    wires::read_cell [case wires_garbled] thrumboot
} -returnCodes error -match glob -result {*wires_garbled.spice:5: unparsed line "c1 bot vss"}

test wires-3.4 {a capacitor value that is a word fails} -setup {
    set path [variant wires_macro {"C21 bot vss 3.25e-15" "C21 bot vss small"}]
} -body {
    wires::read_cell $path thrumboot
} -cleanup {
    removeFile variant.spice
} -returnCodes error -match glob -result {*variant.spice:*: unparsed line "c21 bot vss small": "small" is not a capacitance}

test wires-3.5 {a line with no element name fails} -setup {
    set path [variant wires_macro {"C21 bot vss 3.25e-15" "3.25e-15 bot vss"}]
} -body {
    wires::read_cell $path thrumboot
} -cleanup {
    removeFile variant.spice
} -returnCodes error -match glob -result {*variant.spice:*: unparsed line "3.25e-15 bot vss"}

test wires-3.6 {a directive that an extraction does not write fails} -setup {
    set path [variant wires_macro {"C21 bot vss 3.25e-15" ".param wire=3.25f"}]
} -body {
    wires::read_cell $path thrumboot
} -cleanup {
    removeFile variant.spice
} -returnCodes error -match glob -result {*variant.spice:*: unparsed line ".param wire=3.25f"}

test wires-3.7 {a capacitor with a parameter fails} -setup {
    set path [variant wires_macro {"C21 bot vss 3.25e-15" "C21 bot vss 3.25e-15 m=2"}]
} -body {
    wires::read_cell $path thrumboot
} -cleanup {
    removeFile variant.spice
} -returnCodes error -match glob -result {*variant.spice:*: unparsed line "c21 bot vss 3.25e-15 m=2"}

test wires-3.8 {leaves that attach more than the macro fail} -setup {
    set path [variant wires_core {"C7 inn vss 1.5e-15" "C7 inn vss 9e-15"}]
} -body {
    wiring "" $path
} -cleanup {
    removeFile variant.spice
} -returnCodes error -result {net inn: the leaves attach more than the macro (macro 4.250 fF, leaves 9.000 fF)}

test wires-3.9 {an implausible wire fails} -setup {
    set path [variant wires_macro {"C18 trk vss 5f" "C18 trk vss 500f"}]
} -body {
    wiring $path
} -cleanup {
    removeFile variant.spice
} -returnCodes error -result {net trk: 501.500 fF of wiring is implausible (macro 514.500 fF, leaves 13.000 fF)}

test wires-3.10 {an instance whose cell has no extracted netlist fails} -body {
    wires::wiring [wires::read_cell [case wires_macro] thrumboot] [wires::instances [case wires_top] thrumboot] \
        [dict create core [wires::read_cell [case wires_core] core]]
} -returnCodes error -result {no extracted netlist for clkgen, instance xclk}

test wires-3.11 {a leaf with other ports than its instance fails} -setup {
    set path [variant wires_core {"inn outp outn" "inn outp"}]
} -body {
    wiring "" $path
} -cleanup {
    removeFile variant.spice
} -returnCodes error -result {instance xcore has 8 nets, the extracted core 7 ports}

test wires-3.12 {a netlist without the cell fails} -body {
    wires::read_cell [case wires_core] thrumboot
} -returnCodes error -match glob -result {*wires_core.spice holds no subcircuit thrumboot}

test wires-3.13 {a negative capacitor fails} -setup {
    set path [variant wires_macro {"C21 bot vss 3.25e-15" "C21 bot vss -3.25e-15"}]
} -body {
    wires::read_cell $path thrumboot
} -cleanup {
    removeFile variant.spice
} -returnCodes error -match glob -result {*variant.spice:*: capacitor c21 is negative (-3.25e-15)}

test wires-3.14 {a cell without its .ends fails} -setup {
    set path [variant wires_core {".ends core" ""}]
} -body {
    wires::read_cell $path core
} -cleanup {
    removeFile variant.spice
} -returnCodes error -match glob -result {*variant.spice: subcircuit core has no .ends}

# command line

test wires-4.1 {the script writes the subcircuit, its first line naming the command} -setup {
    set folder [extracted_folder]
} -body {
    lassign [run_script $folder] status message
    set text [text_of [file join $folder wires.spice]]
    set lines [split $text \n]
    set written [wires::read_cell [file join $folder wires.spice] toplevel_wires]
    set values {}
    foreach net $wires::nets {
        lappend values [format %.3f [expr {[dict get $written attached $net] * 1e15}]]
    }
    list $status [string match "* generated by make wires (tclsh tcl/wires.tcl *) *" [lindex $lines 0]] \
        [dict get $written ports] $values [lsearch -all -inline -regexp $lines {^cw_}]
} -cleanup {
    removeDirectory extracted
} -result {0 1 {vss trk bot clk en inp inn outp outn} {6.500 4.250 1.500 2.000 3.000 2.750 1.250 1.000} {{cw_trk trk vss 6.500f} {cw_bot bot vss 4.250f} {cw_clk clk vss 1.500f} {cw_en en vss 2.000f} {cw_inp inp vss 3.000f} {cw_inn inn vss 2.750f} {cw_outp outp vss 1.250f} {cw_outn outn vss 1.000f}}}

test wires-4.2 {a failed run leaves the old file and writes nothing} -setup {
    set folder [extracted_folder]
    file delete [file join $folder clkgen.spice]
    set old [makeFile "old\n" wires.spice $folder]
} -body {
    lassign [run_script $folder] status message
    list $status $message [text_of $old] [glob -nocomplain -directory $folder *.new]
} -cleanup {
    removeDirectory extracted
} -returnCodes ok -match glob -result {1 {wires: cannot read netlist *clkgen.spice*} {old
} {}}

test wires-4.3 {the script fails without its arguments} -body {
    set status [catch {exec [info nameofexecutable] [file join $::root tcl wires.tcl] 2>@1} message]
    list $status [lindex [split $message \n] 0]
} -result {1 {usage: wires.tcl OUTPUT MACRO SCHEMATIC LEAF...}}

# the benches' wire loads

test wires-5.1 {benches/wires.spice holds one positive capacitor from each top-level net to vss} -body {
    set path [file join $::root benches wires.spice]
    set cell [wires::read_cell $path toplevel_wires]
    set problems {}
    foreach net $wires::nets {
        if {![dict exists $cell attached $net] || [dict get $cell attached $net] <= 0} {
            lappend problems "$net unloaded"
        }
    }
    set capacitors {}
    foreach card [cards_of $path] {
        if {[string match c* [lindex $card 0]]} {
            lappend capacitors [lrange $card 1 2]
            if {[lindex $card 2] ne "vss"} {
                lappend problems "[lindex $card 0] not to vss"
            }
        }
    }
    list [dict get $cell ports] [llength $capacitors] [llength [lsort -unique $capacitors]] $problems
} -result {{vss trk bot clk en inp inn outp outn} 8 8 {}}

test wires-5.2 {benches/wires.spice says in its first line how it was made} -body {
    set first [lindex [split [text_of [file join $::root benches wires.spice]] \n] 0]
    expr {[string match "* generated by make wires (tclsh tcl/wires.tcl *" $first]
        || [string match "* hand-written estimates *" $first]}
} -result 1

# decks of the configurations that sign off the drawn macro, whose extracted
# netlist carries the top level's own wiring
proc macro_decks {} {
    set decks {}
    foreach path [glob -directory [file join $::root signoff] *.toml] {
        set text [text_of $path]
        if {![regexp {\[\[cell\]\]\s*name\s*=\s*"thrumboot"} $text]} continue
        foreach {match deck} [regexp -all -inline -line {^\s*deck\s*=\s*"([^"]+)"} $text] {
            lappend decks [file join $::root $deck]
        }
    }
    return $decks
}

test wires-5.2a {the macro's bench is the one deck that simulates the drawn macro, with no estimate on top} -body {
    lmap path [macro_decks] {
        list [file tail $path] [regexp {wires\.spice|toplevel_wires} [text_of $path]]
    }
} -result {{macro.sp 0}}

# every other plain deck around ip/thrumboot.spice loads its nets with the
# wires, inner ones through the flattened names
test wires-5.3 {decks with the thrumboot top level include and connect the wire loads} -body {
    set ports [lrange [lindex [cards_of [file join $::root benches wires.spice]] 0] 2 end]
    set top [wires::instances [file join $::root ip thrumboot.spice] thrumboot]
    set decks {}
    set problems {}
    set macro [macro_decks]
    foreach path [lsort [glob -directory [file join $::root benches] *.sp]] {
        if {$path in $macro} continue
        set cards [cards_of $path]
        set dut [lsearch -inline -index end -exact $cards thrumboot]
        if {$dut eq ""} continue
        set name [file rootname [file tail $path]]
        lappend decks $name
        set pins [lrange $dut 1 end-1]
        set expected [list xwires]
        foreach port $ports {
            set index [lsearch -exact [dict get $top ports] $port]
            if {$port eq "vss"} {
                lappend expected 0
            } elseif {$index >= 0} {
                lappend expected [lindex $pins $index]
            } else {
                lappend expected [lindex $dut 0].$port
            }
        }
        lappend expected toplevel_wires
        if {[lsearch -exact $cards $expected] < 0} {
            lappend problems "$name lacks \"$expected\""
        }
        if {[lsearch -exact $cards {.include benches/wires.spice}] < 0} {
            lappend problems "$name does not include benches/wires.spice"
        }
    }
    list $decks $problems
} -result {{droop droop_1m function function_1m offset rate sfdr sfdr_1m} {}}

test wires-5.4 {decks with the deck-level top level include the wire loads} -body {
    set decks {}
    set problems {}
    foreach path [lsort [glob -directory [file join $::root benches] *.sp]] {
        set cards [cards_of $path]
        if {[lsearch -exact $cards {.include benches/toplevel.spice}] < 0} continue
        set name [file rootname [file tail $path]]
        lappend decks $name
        if {[lsearch -exact $cards {.include benches/wires.spice}] < 0} {
            lappend problems $name
        }
    }
    list $decks $problems
} -result {{noise startup startup_1m} {}}

# the command benches write their decks before the first run, so an empty
# header stops them there with the decks in place
proc bench_decks {script variables} {
    set text ""
    foreach path [list [file join $::root ip clkgen.spice] [file join $::root ip core.spice] \
            [file join $::root ip bootswitch.spice]] {
        append text [text_of $path] \n
    }
    set netlist [makeFile $text netlist.spice]
    set header [makeFile "" header.spice]
    set directory [makeDirectory bench]
    catch {
        exec env SIGNOFF_DIR=$directory SIGNOFF_HEADER=$header SIGNOFF_NETLIST=$netlist \
            SIGNOFF_VDD=1.2 SIGNOFF_CORNER=tt {*}$variables \
            [info nameofexecutable] [file join $::root benches $script] 2>@1
    }
    set includes {}
    foreach path [lsort [glob -nocomplain -directory $directory *.sp]] {
        set found {}
        foreach card [cards_of $path] {
            if {[lindex $card 0] eq ".include" && [file tail [lindex $card 1]] in {toplevel.spice wires.spice}} {
                lappend found [file tail [lindex $card 1]]
            }
        }
        lappend includes [file rootname [file tail $path]] $found
    }
    removeFile netlist.spice
    removeFile header.spice
    removeDirectory bench
    return $includes
}

test wires-6.1 {the stress bench's decks include the top level and its wire loads} -body {
    bench_decks stress.tcl {}
} -result {powerup {toplevel.spice wires.spice}}

test wires-6.2 {the model bench's decks include the top level and its wire loads} -body {
    bench_decks model.tcl SIGNOFF_TEMP=27
} -result {droop {toplevel.spice wires.spice} fast {toplevel.spice wires.spice} fast_1m {toplevel.spice wires.spice} rate {toplevel.spice wires.spice} recovery {toplevel.spice wires.spice} slow {toplevel.spice wires.spice} stair {toplevel.spice wires.spice} track {toplevel.spice wires.spice}}

test wires-6.3 {away from tt the model bench writes no 1 MS/s or rate change deck} -body {
    dict keys [bench_decks model.tcl {SIGNOFF_TEMP=-20 SIGNOFF_CORNER=slow}]
} -result {droop fast recovery slow stair track}

cleanupTests
