package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl verdict.tcl]

test verdict-1.1 {a row met on extracted netlists} -body {
    verdict::met "met: 10.34 ns (at least 2) at ss_hot"
} -result 1

test verdict-1.2 {a row met on the schematic} -body {
    verdict::met "met on the schematic: 2.14 ns (at least 1, at most 10) at tt"
} -result 1

test verdict-1.3 {a missed row} -body {
    verdict::met "missed: 1.05 ns (at most 1) at ss_hot"
} -result 0

test verdict-1.4 {a word that only starts like met is no verdict} -body {
    verdict::met "metric: 1"
} -returnCodes error -result {unread row verdict "metric: 1"}

test verdict-1.5 {an empty verdict fails} -body {
    verdict::met ""
} -returnCodes error -result {unread row verdict ""}

cleanupTests
