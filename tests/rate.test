package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root tcl stress.tcl]

# a 1 MS/s deck on the 250 kS/s clock strobes in track, where held equals
# input, so its error row would pass without sampling anything
proc clock_problems {path} {
    if {![file readable $path]} {
        error "cannot read deck $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set includes {}
    set own 0
    foreach {number card} [stress::cards $text $path] {
        set words [stress::words $card]
        if {[lindex $words 0] eq ".include"} {
            lappend includes [lindex $words 1]
        }
        # a deck that writes its own clock, as the start-up bench does, runs
        # at 1 MS/s when the pulse repeats every microsecond
        if {[lindex $words 0] eq "vclk" && [regexp {\s(\S+)\)\s*$} $card -> period] && $period eq "1u"} {
            set own 1
        }
    }
    set fast [expr {$own || "benches/stimulus_1m.spice" in $includes || "benches/clock_1m.spice" in $includes}]
    set slow [expr {"benches/stimulus.spice" in $includes || "benches/clock.spice" in $includes}]
    set problems {}
    if {!$fast} {
        lappend problems "no 1 MS/s clock"
    }
    if {$slow} {
        lappend problems "the 250 kS/s clock"
    }
    return $problems
}

test rate-1.1 {every 1 MS/s deck runs on the 1 MS/s clock alone} -body {
    set found {}
    foreach path [lsort [glob -directory [file join $::root benches] *_1m.sp]] {
        lappend found [file rootname [file tail $path]] [clock_problems $path]
    }
    expr {[llength $found] > 0 && [lsearch -all -inline -not -exact [dict values $found] {}] eq {}}
} -result 1

test rate-1.2 {a deck on the 250 kS/s stimulus is caught} -body {
    clock_problems [file join $::cases rate_slow_clock.sp]
} -result {{no 1 MS/s clock} {the 250 kS/s clock}}

test rate-1.3 {a deck with both clocks is caught} -body {
    clock_problems [file join $::cases rate_both_clocks.sp]
} -result {{the 250 kS/s clock}}

test rate-1.4 {a deck on the 1 MS/s clock passes} -body {
    clock_problems [file join $::cases rate_fast_clock.sp]
} -result {}

test rate-1.5 {a deck with its own clock at 1 MS/s passes, and at 250 kS/s is caught} -body {
    set fast [makeFile "vclk clks 0 pulse(0 {vdd} 100n 2n 2n 248n 1u)\n" own_fast.sp]
    set slow [makeFile "vclk clks 0 pulse(0 {vdd} 100n 2n 2n 1.998u 4u)\n" own_slow.sp]
    list [clock_problems $fast] [clock_problems $slow]
} -cleanup {
    removeFile own_fast.sp
    removeFile own_slow.sp
} -result {{} {{no 1 MS/s clock}}}

test rate-2.1 {a missing deck fails} -body {
    clock_problems [file join $::cases no_such.sp]
} -returnCodes error -match glob -result {cannot read deck *no_such.sp}

cleanupTests
