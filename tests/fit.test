package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl fit.tcl]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc all_near {values expected tolerance} {
    if {[llength $values] != [llength $expected]} {
        return 0
    }
    foreach value $values target $expected {
        if {![near $value $target $tolerance]} {
            return 0
        }
    }
    return 1
}

# a planted polynomial about 0.6, sampled at n levels from 0.2 to 1.0
proc planted {coefficients n} {
    set xs {}
    set ys {}
    for {set i 0} {$i < $n} {incr i} {
        set x [expr {0.2 + 0.8 * $i / ($n - 1)}]
        lappend xs $x
        lappend ys [fit::evaluate $coefficients $x 0.6]
    }
    list $xs $ys
}

proc decay {offset amplitude tau start step count} {
    set ts {}
    set ys {}
    for {set i 0} {$i < $count} {incr i} {
        set t [expr {$start + $step * $i}]
        lappend ts $t
        lappend ys [expr {$offset + $amplitude * exp(-($t - $start) / $tau)}]
    }
    list $ts $ys
}

# polynomial fits

test fit-1.1 {planted cubic is recovered about its centre} -body {
    lassign [planted {700.0 150.0 -300.0 900.0} 11] xs ys
    all_near [fit::polynomial $xs $ys 3 0.6] {700.0 150.0 -300.0 900.0} 1e-6
} -result 1

test fit-1.2 {order 4 on a cubic gives no quartic term} -body {
    lassign [planted {700.0 150.0 -300.0 900.0} 11] xs ys
    all_near [fit::polynomial $xs $ys 4 0.6] {700.0 150.0 -300.0 900.0 0.0} 1e-6
} -result 1

test fit-1.3 {cubic with its odd terms negated} -body {
    lassign [planted {700.0 -150.0 -300.0 -900.0} 11] xs ys
    all_near [fit::polynomial $xs $ys 3 0.6] {700.0 -150.0 -300.0 -900.0} 1e-6
} -result 1

test fit-1.4 {coefficients follow the centre} -body {
    # 2 + 3x about zero is 3.8 + 3(x - 0.6) about 0.6
    set xs {0.0 0.5 1.0 1.5}
    set ys {2.0 3.5 5.0 6.5}
    list [all_near [fit::polynomial $xs $ys 1] {2.0 3.0} 1e-9] \
        [all_near [fit::polynomial $xs $ys 1 0.6] {3.8 3.0} 1e-9]
} -result {1 1}

test fit-1.5 {least squares, not interpolation, on scattered points} -body {
    all_near [fit::polynomial {0 1 2 3} {0 1 0 1} 1] {0.2 0.2} 1e-12
} -result 1

test fit-1.6 {point order does not matter} -body {
    lassign [planted {1.0 -2.0 0.5 4.0 -3.0} 9] xs ys
    set forward [fit::polynomial $xs $ys 4 0.6]
    set backward [fit::polynomial [lreverse $xs] [lreverse $ys] 4 0.6]
    list [all_near $forward {1.0 -2.0 0.5 4.0 -3.0} 1e-8] [all_near $backward $forward 1e-10]
} -result {1 1}

test fit-1.7 {evaluation about a centre} -body {
    fit::evaluate {1.0 2.0 3.0} 1.6 0.6
} -result 6.0

# exponential fits

test fit-2.1 {falling decay: tau, offset and amplitude recovered} -body {
    lassign [decay 0.605 0.005 1.7e-9 1e-6 0.05e-9 200] ts ys
    set result [fit::exponential $ts $ys]
    list [near [dict get $result tau] 1.7e-9 1.7e-12] [near [dict get $result offset] 0.605 1e-9] \
        [near [dict get $result amplitude] 0.005 1e-9] [dict get $result start]
} -result {1 1 1 1e-6}

test fit-2.2 {rising decay keeps the amplitude's sign} -body {
    lassign [decay 0.595 -0.005 3.4e-9 0.0 0.1e-9 150] ts ys
    set result [fit::exponential $ts $ys]
    list [near [dict get $result tau] 3.4e-9 3.4e-12] [near [dict get $result amplitude] -0.005 1e-9]
} -result {1 1}

test fit-2.3 {uneven time steps} -body {
    set ts {}
    set ys {}
    foreach t {0 0.1 0.15 0.3 0.5 0.9 1.4 2.2 3.0 4.5 6.0 8.0} {
        lappend ts $t
        lappend ys [expr {1.0 - 2.0 * exp(-$t / 1.3)}]
    }
    near [dict get [fit::exponential $ts $ys] tau] 1.3 1e-4
} -result 1

test fit-2.4 {a straight line has no decay time} -body {
    fit::exponential {0 1 2 3 4 5 6 7} {0 1 2 3 4 5 6 7}
} -returnCodes error -match glob -result {no decay time between *}

test fit-2.5 {times that do not rise fail} -body {
    fit::exponential {0 1 2 2 3 4} {1 0.5 0.25 0.25 0.12 0.06}
} -returnCodes error -match glob -result {times must rise strictly*}

# 2-D quadratic

test fit-3.1 {six unequal coefficients recovered in their order} -body {
    set coefficients {1.0 2.0 -3.0 4.0 -5.0 6.0}
    set xs {}
    set ys {}
    set zs {}
    foreach x {0.2 0.6 1.0} {
        foreach y {0.2 0.4 0.6 1.0} {
            lappend xs $x
            lappend ys $y
            lappend zs [fit::evaluate2 $coefficients $x $y 0.6]
        }
    }
    all_near [fit::quadratic2 $xs $ys $zs 0.6] $coefficients 1e-9
} -result 1

test fit-3.2 {evaluation names x first} -body {
    list [fit::evaluate2 {0 1 0 0 0 0} 1.6 0.6 0.6] [fit::evaluate2 {0 0 1 0 0 0} 1.6 0.6 0.6] \
        [fit::evaluate2 {0 0 0 0 1 0} 1.6 2.6 0.6]
} -result {1.0 0.0 2.0}

test fit-3.3 {a grid with one x value leaves x terms undetermined} -body {
    fit::quadratic2 {0.6 0.6 0.6 0.6 0.6 0.6 0.6} {0.2 0.3 0.4 0.5 0.6 0.7 0.8} {1 2 3 4 5 6 7} 0.6
} -returnCodes error -match glob -result {column 1 of the fit is zero*}

# waveform measures

test fit-4.1 {linear interpolation between points} -body {
    list [fit::sample {0 1 2} {0 10 30} 1.5] [fit::sample {0 1 2} {0 10 30} 0]
} -result {20.0 0.0}

test fit-4.2 {rising and falling crossings are told apart} -body {
    set ts {0 1 2 3 4}
    set ys {0 1 0 1 0}
    list [fit::crossing $ts $ys 0.5 rise] [fit::crossing $ts $ys 0.5 fall] \
        [fit::crossing $ts $ys 0.5 rise 1.0]
} -result {0.5 1.5 2.5}

test fit-4.3 {integral of a ramp between inner times} -body {
    near [fit::integral {0 1 2 3} {0 1 2 3} 0.5 2.5] 3.0 1e-12
} -result 1

test fit-4.4 {window keeps both ends} -body {
    fit::window {0 1 2 3 4} {5 6 7 8 9} 1 3
} -result {{1 2 3} {6 7 8}}

test fit-4.5 {sample outside the waveform fails} -body {
    fit::sample {0 1 2} {0 1 2} 2.5
} -returnCodes error -match glob -result {time 2.5 lies outside*}

test fit-4.6 {no crossing fails} -body {
    fit::crossing {0 1 2} {0 0.2 0.4} 0.5 rise
} -returnCodes error -result {no rise through 0.5 after 0}

# garbled and short input

test fit-5.1 {too few points for the order} -body {
    lassign [planted {1 2 3 4 5} 5] xs ys
    fit::polynomial $xs $ys 4 0.6
} -returnCodes error -result {5 points are too few, the fit needs at least 6}

test fit-5.2 {a value that is not a number} -body {
    fit::polynomial {0.2 0.4 0.6 0.8 1.0} {1 2 3x 4 5} 1
} -returnCodes error -result {y 2 is not a finite number: "3x"}

test fit-5.3 {an infinite value} -body {
    fit::polynomial {0.2 0.4 0.6 0.8 1.0} {1 2 1e999 4 5} 1
} -returnCodes error -result {y 2 is not a finite number: "1e999"}

test fit-5.4 {lists of unequal length} -body {
    fit::polynomial {0.2 0.4 0.6 0.8 1.0} {1 2 3 4} 1
} -returnCodes error -result {y holds 4 values, expected 5 as in x}

test fit-5.5 {repeated x values cannot carry a quadratic} -body {
    fit::polynomial {0.5 0.5 0.5 0.7 0.7 0.7} {1 2 3 4 5 6} 2
} -returnCodes error -match glob -result {column 2 of the fit is zero*}

test fit-5.6 {order that is not an integer} -body {
    fit::polynomial {0.2 0.4 0.6 0.8 1.0} {1 2 3 4 5} 1.5
} -returnCodes error -result {polynomial order must be a non-negative integer, got "1.5"}

test fit-5.7 {empty exponential record} -body {
    fit::exponential {} {}
} -returnCodes error -result {0 points are too few, the fit needs at least 5}

test fit-5.8 {waveform with falling time} -body {
    fit::sample {0 2 1} {0 1 2} 0.5
} -returnCodes error -result {times must not fall, but 1 follows 2}

cleanupTests
