package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root tcl stalls.tcl]

proc run_of {name {figure offset_mv}} {
    stalls::read_run [file join $::cases stalls_$name.log] $figure
}

proc read_case {name} {
    stalls::read_file [file join $::cases $name]
}

# one run

test stalls-1.1 {a run that went through gives its figure} -body {
    run_of ran
} -result {status ran value -0.04812}

test stalls-1.2 {a stall counts even where a figure follows it} -body {
    run_of timestep
} -result {status stopped reason {timestep too small} at 5.10110e-06}

test stalls-1.3 {an aborted run with no figure} -body {
    run_of aborted
} -result {status stopped reason aborted}

test stalls-1.4 {a NaN figure is a stopped run} -body {
    run_of nan
} -result {status stopped reason NaN}

test stalls-1.5 {a deck that quit without its figure} -body {
    run_of no_figure
} -result {status stopped reason {no figure}}

test stalls-1.6 {a log that ends before quit is a crash, not a run-through} -body {
    run_of crashed
} -result {status stopped reason {no end of run}}

test stalls-1.7 {a missing log is a stopped run} -body {
    run_of absent
} -result {status stopped reason {no log}}

test stalls-1.8 {a figure that is no number fails} -body {
    run_of garbled
} -returnCodes error -match glob -result {*offset_mv reads "0.01o2584", which is not a number}

test stalls-1.9 {a figure printed twice fails} -body {
    run_of twice
} -returnCodes error -match glob -result {*offset_mv is printed 2 times}

test stalls-1.10 {the name must match whole, offset is not offset_mv} -body {
    dict get [run_of ran offset] value
} -result {-4.812000e-05}

test stalls-1.11 {a figure from a post script's log} -body {
    stalls::read_run [file join $cases stalls_post_run.log] sfdr_dbc [file join $cases stalls_post.log]
} -result {status ran value 89.281}

test stalls-1.12 {a post script that left no log gives no figure} -body {
    stalls::read_run [file join $cases stalls_post_run.log] sfdr_dbc [file join $cases stalls_absent.log]
} -result {status stopped reason {no figure}}

test stalls-1.13 {a stall in the ngspice log wins over a post figure} -body {
    stalls::read_run [file join $cases stalls_timestep.log] sfdr_dbc [file join $cases stalls_post.log]
} -result {status stopped reason {timestep too small} at 5.10110e-06}

# counts

test stalls-2.1 {runs through and stops are counted and named} -body {
    set runs [dict create]
    foreach name {ran timestep nan ran crashed} index {1 2 3 4 5} {
        dict set runs sample_$index [run_of $name]
    }
    stalls::tally $runs
} -result {runs 5 ran 2 stopped {sample_2 {timestep too small} sample_3 NaN sample_5 {no end of run}}}

test stalls-2.2 {an unknown status fails} -body {
    stalls::tally [dict create sample_1 {status maybe}]
} -returnCodes error -result {run sample_1 has status maybe}

# statistics

test stalls-3.1 {mean, sample sigma and mean plus three sigma} -body {
    set result [stalls::statistics {1 2 3 4}]
    list [dict get $result count] [format %.6f [dict get $result mean]] \
        [format %.6f [dict get $result sigma]] [format %.6f [dict get $result upper]]
} -result {4 2.500000 1.290994 6.372983}

test stalls-3.2 {a negative mean keeps its sign} -body {
    set result [stalls::statistics {-0.05 -0.03}]
    list [format %.4f [dict get $result mean]] [format %.6f [dict get $result upper]]
} -result {-0.0400 0.002426}

test stalls-3.3 {one value is too few} -body {
    stalls::statistics {0.01}
} -returnCodes error -result {statistics need two values or more, got 1}

test stalls-3.4 {a value that is no number fails} -body {
    stalls::statistics {0.01 abc}
} -returnCodes error -result {"abc" is not a number}

# moves

test stalls-4.1 {the largest move, last in the dict, with its sign} -body {
    stalls::largest_move {a 1.0 b 2.0} {a 1.5 b -1.0}
} -result {b -3.0}

test stalls-4.2 {the largest move, first in the dict} -body {
    stalls::largest_move {a 2.0 b 1.0} {a -1.0 b 1.5}
} -result {a -3.0}

test stalls-4.3 {a name missing from one set is left out} -body {
    stalls::largest_move {a 1.0 b 2.0 c 0.0} {a 1.25 c 0.5}
} -result {c 0.5}

test stalls-4.4 {no common name fails} -body {
    stalls::largest_move {a 1.0} {b 1.0}
} -returnCodes error -result {no name is in both sets}

# inert time points

test stalls-5.1 {the project's edge_points loses its pwl and nothing else} -body {
    set text [read_case ../../benches/edges.spice]
    set inert [stalls::disable_points $text]
    list [regexp -nocase {pwl\s*\(} $inert] [regexp -line {^vpoints points 0 0$} $inert] \
        [regexp -line {^rpoints points 0 1$} $inert] [regexp -line {^\.ends edge_points$} $inert] \
        [expr {[llength [split $text \n]] - [llength [split $inert \n]]}]
} -result {0 1 1 1 3}

test stalls-5.2 {two pwl sources fail} -body {
    stalls::disable_points [read_case stalls_edges_two.spice]
} -returnCodes error -result {edge_points holds 2 pwl sources, expected one}

test stalls-5.3 {a subcircuit with no points already fails} -body {
    stalls::disable_points [read_case stalls_edges_none.spice]
} -returnCodes error -result {edge_points holds 0 pwl sources, expected one}

test stalls-5.4 {no subcircuit fails} -body {
    stalls::disable_points "* nothing\nr1 a 0 1\n"
} -returnCodes error -result {no edge_points subcircuit}

# denser time points

test stalls-6.1 {every interval is split, the repeat and its delay are kept} -body {
    stalls::denser_points ".subckt edge_points delay=0 period=2u\nvpoints points 0 pwl(0 0 1n 0\n+ 3n 0 {period} 0 r=0 td={delay})\nrpoints points 0 1\n.ends" 2
} -result ".subckt edge_points delay=0 period=2u\nvpoints points 0 pwl(0 0 5e-10 0 1e-09 0 2e-09 0 3e-09 0 {period} 0 r=0 td={delay})\nrpoints points 0 1\n.ends"

test stalls-6.2 {the project's points become tenfold denser up to 13 ns} -body {
    set text [stalls::denser_points [read_case ../../benches/edges.spice] 10]
    regexp {pwl\(([^)]*)\)} $text -> inside
    set times {}
    foreach {time value} $inside {
        if {[string is double -strict $time]} {
            lappend times $time
        }
    }
    list [llength $times] [format %.3g [expr {[lindex $times 1] - [lindex $times 0]}]] \
        [format %.3g [expr {[lindex $times end] - [lindex $times end-1]}]] [lindex $times end]
} -result {381 5e-11 5e-11 1.3e-08}

test stalls-6.3 {a factor of 1 keeps the times} -body {
    stalls::denser_points ".subckt edge_points\nv1 p 0 pwl(0 0 2n 0 1u 0)\n.ends" 1
} -result ".subckt edge_points\nv1 p 0 pwl(0 0 2e-09 0 1e-06 0)\n.ends"

test stalls-6.4 {a value other than 0 fails} -body {
    stalls::denser_points ".subckt edge_points\nv1 p 0 pwl(0 0 1n 1.2 {period} 0)\n.ends" 10
} -returnCodes error -result {edge_points pwl holds the value "1.2" at 1n, not 0}

test stalls-6.5 {times that fall fail} -body {
    stalls::denser_points ".subckt edge_points\nv1 p 0 pwl(0 0 2n 0 1n 0)\n.ends" 10
} -returnCodes error -result {edge_points pwl times do not rise at 1e-09 s}

test stalls-6.6 {an unknown time unit fails} -body {
    stalls::denser_points ".subckt edge_points\nv1 p 0 pwl(0 0 2ps 0)\n.ends" 10
} -returnCodes error -result {edge_points pwl time "2ps" is not in s, ns or us}

test stalls-6.7 {no points to split fails} -body {
    stalls::denser_points [read_case stalls_edges_none.spice] 10
} -returnCodes error -result {edge_points must hold exactly one pwl source}

test stalls-6.8 {a factor that is no whole number fails} -body {
    stalls::denser_points [read_case ../../benches/edges.spice] 0.5
} -returnCodes error -result {factor 0.5 is not a whole number of 1 or more}

cleanupTests
