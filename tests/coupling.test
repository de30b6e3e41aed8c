package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root tcl coupling.tcl]

proc case {name} {
    file join $::cases $name.spice
}

proc figures {result} {
    set rounded {}
    foreach name {outp_own_ff outp_other_ff outp_ff outn_own_ff outn_other_ff outn_ff worst_ff mismatch_ff} {
        lappend rounded [format %.4f [dict get $result $name]]
    }
    return $rounded
}

# the tiny core with every p and n name exchanged
proc mirrored {} {
    set channel [open [case coupling_tiny]]
    set text [read $channel]
    close $channel
    set text [string map {xswp_ xswn_ xswn_ xswp_ outp outn outn outp botp botn botn botp} $text]
    regsub {\.subckt core vdd vss trk bot inp inn outn outp} $text \
        {.subckt core vdd vss trk bot inp inn outp outn} text
    makeFile $text coupling_mirrored.spice
}

proc run_script {arguments} {
    set status [catch {
        exec [info nameofexecutable] [file join $::root tcl coupling.tcl] {*}$arguments 2>@1
    } output]
    list $status $output
}

# values and units

test coupling-1.1 {scale letters, a trailing farad and exponents are read} -body {
    set values {}
    foreach text {1f 0.01fF 50a 2e-17 5E-18 1.5p 4.7n 3} {
        lappend values [format %.3g [coupling::farads $text]]
    }
    return $values
} -result {1e-15 1e-17 5e-17 2e-17 5e-18 1.5e-12 4.7e-09 3}

test coupling-1.2 {a value that is no capacitance fails} -body {
    set failures 0
    foreach text {fast 1x 1e 1.2.3 --1 "" 1fa 0x10} {
        if {[catch {coupling::farads $text}]} {
            incr failures
        }
    }
    return $failures
} -result 8

test coupling-1.3 {leading zeros are decimal} -body {
    format %.3g [coupling::farads 010f]
} -result 1e-14

# known answers

test coupling-2.1 {own and other side onto each hold node, in either orientation and in parallel} -body {
    figures [coupling::measure [coupling::read_capacitors [case coupling_tiny]]]
} -result {0.2000 0.0400 0.2400 0.0800 0.0030 0.0830 0.2400 0.1570}

test coupling-2.2 {the sides exchanged exchange the figures} -setup {
    set path [mirrored]
} -body {
    figures [coupling::measure [coupling::read_capacitors $path]]
} -cleanup {
    removeFile coupling_mirrored.spice
} -result {0.0800 0.0030 0.0830 0.2000 0.0400 0.2400 0.2400 0.1570}

test coupling-2.3 {a flat top level is read with its instance prefix and any separator} -body {
    figures [coupling::measure [coupling::read_capacitors [case coupling_toplevel]] xcore]
} -result {0.1200 0.0100 0.1300 0.1000 0.0000 0.1000 0.1300 0.0300}

test coupling-2.4 {only the named cell is read} -setup {
    set channel [open [case coupling_tiny]]
    set text [read $channel]
    close $channel
    set other [string map {".subckt core" ".subckt other" ".ends core" ".ends other" 0.1f 0.9f} $text]
    set path [makeFile "$other\n$text" coupling_two.spice]
} -body {
    dict get [coupling::measure [coupling::read_capacitors $path]] outp_own_ff
} -cleanup {
    removeFile coupling_two.spice
} -result 0.2

# bad netlists

test coupling-3.1 {a missing netlist fails} -body {
    coupling::read_capacitors [case no_such]
} -returnCodes error -match glob -result {cannot read netlist *no_such.spice}

test coupling-3.2 {a capacitor value that is a word fails with its line} -body {
    coupling::read_capacitors [case coupling_garbled]
} -returnCodes error -match glob -result {*coupling_garbled.spice:6: capacitor cw1: "fast" is not a capacitance}

test coupling-3.3 {the schematic, which has no switch nets in the core, fails} -body {
    coupling::measure [coupling::read_capacitors [file join $::root ip core.spice]]
} -returnCodes error -result {net xswp_gate appears in no card, so the netlist is not the extracted core}

test coupling-3.4 {a netlist without the cell fails} -body {
    coupling::read_capacitors [case coupling_tiny] thrumboot
} -returnCodes error -match glob -result {*coupling_tiny.spice holds no subcircuit thrumboot}

test coupling-3.5 {a negative capacitor fails} -setup {
    set path [makeFile ".subckt core outp outn\nc1 outp xswp_gate -1f\n.ends core\n" coupling_negative.spice]
} -body {
    coupling::read_capacitors $path
} -cleanup {
    removeFile coupling_negative.spice
} -returnCodes error -match glob -result {*coupling_negative.spice:2: capacitor c1 is negative (-1f)}

test coupling-3.6 {a capacitor with one net fails} -setup {
    set path [makeFile ".subckt core outp outn\nc1 outp 1f\n.ends core\n" coupling_short.spice]
} -body {
    coupling::read_capacitors $path
} -cleanup {
    removeFile coupling_short.spice
} -returnCodes error -match glob -result {*coupling_short.spice:2: capacitor c1 needs two nets and a value: "c1 outp 1f"}

test coupling-3.7 {a line of numbers fails} -setup {
    set path [makeFile ".subckt core outp outn\n1.0e-9 1.2\n.ends core\n" coupling_numbers.spice]
} -body {
    coupling::read_capacitors $path
} -cleanup {
    removeFile coupling_numbers.spice
} -returnCodes error -match glob -result {*coupling_numbers.spice:2: not a SPICE card: "1.0e-9 1.2"}

test coupling-3.8 {an empty netlist fails} -setup {
    set path [makeFile "" coupling_empty.spice]
} -body {
    coupling::read_capacitors $path
} -cleanup {
    removeFile coupling_empty.spice
} -returnCodes error -match glob -result {*coupling_empty.spice holds no element in its top level}

test coupling-3.9 {a wrong instance prefix fails} -body {
    coupling::measure [coupling::read_capacitors [case coupling_toplevel]] xdut
} -returnCodes error -result {net xdut_outp appears in no card, so the netlist is not the extracted core}

# command line

test coupling-4.1 {the script prints one figure a line} -body {
    lassign [run_script [list [case coupling_tiny]]] status output
    list $status [regexp -all -line {^coupling_\w+ = [0-9.]+$} $output] \
        [lindex [regexp -line -inline {^coupling_mismatch_ff = .*$} $output] 0]
} -result {0 8 {coupling_mismatch_ff = 0.1570}}

test coupling-4.2 {the script fails and prints no figure on a missing netlist} -body {
    lassign [run_script [list [case no_such]]] status output
    list $status [regexp -line {^coupling_\w+ =} $output]
} -result {1 0}

test coupling-4.3 {the script fails without arguments} -body {
    lindex [run_script {}] 0
} -result 1

cleanupTests
