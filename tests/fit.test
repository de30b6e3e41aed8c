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

# Chebyshev series

# planted series on [0.2, 1.0] at n levels
proc planted_chebyshev {coefficients n} {
    set xs {}
    set ys {}
    for {set i 0} {$i < $n} {incr i} {
        set x [expr {0.2 + 0.8 * $i / ($n - 1)}]
        lappend xs $x
        lappend ys [fit::evaluate_chebyshev $coefficients $x 0.2 1.0]
    }
    list $xs $ys
}

test fit-6.1 {terms are cos(k theta) at x = centre + half-span cos(theta)} -body {
    set theta 0.7
    set terms [fit::chebyshev_terms [expr {0.6 + 0.4 * cos($theta)}] 0.2 1.0 5]
    set expected {}
    for {set k 0} {$k <= 5} {incr k} {
        lappend expected [expr {cos($k * $theta)}]
    }
    all_near $terms $expected 1e-12
} -result 1

test fit-6.2 {a fifth and a seventh term are recovered, odd signs kept} -body {
    lassign [planted_chebyshev {5e-4 -2.5e-4 4e-5 0.0 -3e-6 6e-6 0.0 -2.5e-6} 41] xs ys
    set forward [fit::chebyshev $xs $ys 9 0.2 1.0]
    lassign [planted_chebyshev {5e-4 2.5e-4 4e-5 0.0 -3e-6 -6e-6 0.0 2.5e-6} 41] xs ys
    set negated [fit::chebyshev $xs $ys 9 0.2 1.0]
    list [all_near $forward {5e-4 -2.5e-4 4e-5 0.0 -3e-6 6e-6 0.0 -2.5e-6 0.0 0.0} 1e-12] \
        [all_near $negated {5e-4 2.5e-4 4e-5 0.0 -3e-6 -6e-6 0.0 2.5e-6 0.0 0.0} 1e-12]
} -result {1 1}

test fit-6.3 {a cubic in powers is 3/4 T1 + 1/4 T3} -body {
    # s^3 with s = (x - 0.6) / 0.4
    set xs {}
    set ys {}
    foreach x {0.2 0.3 0.45 0.6 0.7 0.85 1.0} {
        lappend xs $x
        lappend ys [expr {(($x - 0.6) / 0.4) ** 3}]
    }
    all_near [fit::chebyshev $xs $ys 3 0.2 1.0] {0.0 0.75 0.0 0.25} 1e-12
} -result 1

test fit-6.4 {point order does not matter} -body {
    lassign [planted_chebyshev {1.0 -0.5 0.25 0.125 -0.0625} 17] xs ys
    set forward [fit::chebyshev $xs $ys 4 0.2 1.0]
    set backward [fit::chebyshev [lreverse $xs] [lreverse $ys] 4 0.2 1.0]
    all_near $backward $forward 1e-12
} -result 1

test fit-6.5 {the span maps to -1 and 1} -body {
    all_near [list [fit::evaluate_chebyshev {0.0 1.0} 0.2 0.2 1.0] [fit::evaluate_chebyshev {0.0 0.0 1.0} 1.0 0.2 1.0] \
        [fit::evaluate_chebyshev {0.0 0.0 0.0 1.0} 0.5 0.2 1.0]] {-1.0 1.0 0.6875} 1e-12
} -result 1

test fit-6.6 {too few points for the order} -body {
    fit::chebyshev {0.2 0.6 1.0} {1 2 3} 2 0.2 1.0
} -returnCodes error -result {3 points are too few, the fit needs at least 4}

test fit-6.7 {an empty span} -body {
    fit::chebyshev {0.2 0.4 0.6 0.8} {1 2 3 4} 1 1.0 0.2
} -returnCodes error -result {span from 1.0 to 0.2 is empty}

test fit-6.8 {a garbled value} -body {
    fit::chebyshev {0.2 0.4 0.6 0.8} {1 2 x 4} 1 0.2 1.0
} -returnCodes error -result {y 2 is not a finite number: "x"}

# uniform grid

test fit-7.1 {resampling a ramp at points between and on the table's points} -body {
    all_near [fit::resample {0 1 3 4} {0 2 6 8} 0.5 0.75 5] {1.0 2.5 4.0 5.5 7.0} 1e-12
} -result 1

test fit-7.2 {a step in the table is kept} -body {
    fit::resample {0 1 1 2} {0 0 1 1} 0.0 0.5 5
} -result {0.0 0.0 1.0 1.0 1.0}

test fit-7.3 {a grid past the waveform fails} -body {
    fit::resample {0 1 2} {0 1 2} 0.5 0.5 5
} -returnCodes error -result {grid from 0.5 to 2.5 lies outside the waveform, 0 to 2}

test fit-7.4 {a count that is not a positive integer} -body {
    fit::resample {0 1 2} {0 1 2} 0.0 0.5 2.5
} -returnCodes error -result {point count must be a positive integer, got "2.5"}

# recovery state and its fit

# differences held for counts of 20 ns steps
proc held_levels {levels count} {
    set trace {}
    foreach level $levels {
        lappend trace {*}[lrepeat $count $level]
    }
    return $trace
}

test fit-8.1 {a settled start stays put} -body {
    set states [fit::recovery_state [lrepeat 50 0.3] [lrepeat 50 0.75] 20e-9 2e-9 3e-5 -0.1 0.03 10.0]
    set rate [expr {1.0 / (2e-9 * (1.0 + exp(-0.4 / 0.03))) + 1.0 / 3e-5}]
    list [llength $states] [all_near $states [lrepeat 50 [expr {-log($rate)}]] 1e-9]
} -result {50 1}

test fit-8.2 {turned off, u rises from its on value towards tau_off} -body {
    # deep on for one step, then off for 1000 steps of 20 ns
    set levels [held_levels {0.8 -0.8} 1001]
    set states [fit::recovery_state $levels [lrepeat 2002 0.5] 20e-9 2e-9 3e-5 -0.1 0.03 0.0]
    set on [expr {1.0 / (1.0 / (2e-9 * (1.0 + exp(-0.9 / 0.03))) + 1.0 / 3e-5)}]
    set t [expr {1000 * 20e-9}]
    set rate_off [expr {1.0 / (2e-9 * (1.0 + exp(0.7 / 0.03))) + 1.0 / 3e-5}]
    set u [expr {1.0 / $rate_off + ($on - 1.0 / $rate_off) * exp(-$t * $rate_off)}]
    near [lindex $states 2001] [expr {log($u)}] 1e-6
} -result 1

test fit-8.3 {the centre is the difference of half the on rate, on either side of zero} -body {
    set tau_on 1e-6
    set high [lindex [fit::recovery_state {0.1} {0.6} 20e-9 $tau_on 1e-2 0.1 0.03 0.0] 0]
    set low [lindex [fit::recovery_state {-0.1} {0.6} 20e-9 $tau_on 1e-2 -0.1 0.03 0.0] 0]
    set half [expr {-log(1.0 / (2.0 * $tau_on) + 1.0 / 1e-2)}]
    list [near $high $half 1e-9] [near $low $half 1e-9]
} -result {1 1}

test fit-8.4 {each change of an off side's level moves ln u by the coupling, either sign} -body {
    # settled off, where the rate is so slow that u barely moves over one step
    set rising [fit::recovery_state {-0.8 -0.8} {0.5 0.52} 20e-9 1e-3 1e-2 0.0 0.03 15.0]
    set falling [fit::recovery_state {-0.8 -0.8} {0.5 0.48} 20e-9 1e-3 1e-2 0.0 0.03 15.0]
    list [near [expr {[lindex $rising 1] - [lindex $rising 0]}] 0.3 1e-4] \
        [near [expr {[lindex $falling 1] - [lindex $falling 0]}] -0.3 1e-4]
} -result {1 1}

test fit-8.8 {an on side's level moves ln u not at all, and one at the centre by half the coupling} -body {
    set on [fit::recovery_state {0.8 0.8} {0.5 0.52} 20e-9 1e-3 1e-2 0.0 0.03 15.0]
    set half [fit::recovery_state {0.1 0.1} {0.5 0.52} 20e-9 1e-3 1e-2 0.1 0.03 15.0]
    list [near [expr {[lindex $on 1] - [lindex $on 0]}] 0.0 1e-4] \
        [near [expr {[lindex $half 1] - [lindex $half 0]}] 0.15 1e-4]
} -result {1 1}

test fit-8.5 {a garbled difference} -body {
    fit::recovery_state {0.1 0.2 nan} {0.5 0.5 0.5} 20e-9 1e-9 1e-5 0.0 0.03 0.0
} -returnCodes error -result {difference 2 is not a finite number: "nan"}

test fit-8.6 {a time constant of zero} -body {
    fit::recovery_state {0.1 0.2} {0.5 0.5} 20e-9 0 1e-5 0.0 0.03 0.0
} -returnCodes error -result {step, time constants and width must be positive, got 20e-9, 0, 1e-5, 0.03}

test fit-8.7 {levels that do not match the differences} -body {
    fit::recovery_state {0.1 0.2} {0.5} 20e-9 1e-7 1e-5 0.0 0.03 0.0
} -returnCodes error -result {1 levels for 2 differences}

proc quadratic_bowl {point} {
    lassign $point x y
    expr {($x - 1.5) ** 2 + 10.0 * ($y + 0.25) ** 2}
}

proc rosenbrock {point} {
    lassign $point x y
    expr {(1.0 - $x) ** 2 + 100.0 * ($y - $x * $x) ** 2}
}

test fit-9.1 {the simplex finds a bowl's minimum} -body {
    lassign [fit::minimize quadratic_bowl {0.0 0.0} {0.5 0.5}] point value
    list [all_near $point {1.5 -0.25} 1e-4] [expr {$value < 1e-8}]
} -result {1 1}

test fit-9.2 {and the bottom of a curved valley} -body {
    lassign [fit::minimize rosenbrock {-1.2 1.0} {0.5 0.5} 2000 1e-14] point value
    all_near $point {1.0 1.0} 1e-3
} -result 1

test fit-9.3 {a command that returns no number} -body {
    fit::minimize {string cat x} {0.0} {1.0}
} -returnCodes error -result {the search command returned "x0.0" at 0.0}

test fit-9.4 {scales that do not match the start} -body {
    fit::minimize quadratic_bowl {0.0 0.0} {1.0}
} -returnCodes error -result {1 scales for 2 coordinates}

# planted recovery: each difference held 200 steps of 20 ns, with an excursion
# to the opposite full scale over its first 30 steps on every third, a side's
# level at 0.6 V + d/2, windows from 0.6 us to 1.6 us and 1.6 us to 3.6 us
# after each change, on both signs of each difference
proc planted_recovery {tau_on tau_off center width coupling gain} {
    set levels {0.8 -0.8 0.8 -0.4 0.4 -0.2 0.2 -0.1 0.6 -0.6 -0.15 -0.8 0.0 0.3 -0.3 0.8 -0.25 0.1
        -0.5 0.05 -0.05 0.7 -0.12 -0.7 0.15}
    set traces {}
    set windows {}
    foreach sign {1 -1} index {0 1} {
        set scaled {}
        foreach level $levels {
            lappend scaled [expr {$sign * $level}]
        }
        set trace {}
        set index_level 0
        foreach level $scaled {
            if {$index_level % 3 == 2} {
                lappend trace {*}[lrepeat 30 [expr {$level > 0 ? -0.8 : 0.8}]] {*}[lrepeat 170 $level]
            } else {
                lappend trace {*}[lrepeat 200 $level]
            }
            incr index_level
        }
        set own {}
        foreach d $trace {
            lappend own [expr {0.6 + $d / 2.0}]
        }
        lappend traces [list $trace $own]
        set states [fit::recovery_state $trace $own 20e-9 $tau_on $tau_off $center $width $coupling]
        for {set k 1} {$k < [llength $levels]} {incr k} {
            foreach {from to} {30 80 80 180} {
                set a [expr {$k * 200 + $from}]
                set b [expr {$k * 200 + $to}]
                lappend windows [list $index $a $b [expr {$gain * ([lindex $states $b] - [lindex $states $a])}]]
            }
        }
    }
    list $traces $windows
}

proc recovery_found {result expected tolerance} {
    set found {}
    foreach key {tau_on tau_off center width coupling gain} {
        lappend found [dict get $result $key]
    }
    set worst 0.0
    foreach value $found target $expected {
        set worst [expr {max($worst, abs($value - $target) / abs($target))}]
    }
    expr {$worst <= $tolerance ? "within" : "found $found"}
}

test fit-10.1 {planted recovery constants are found} -body {
    lassign [planted_recovery 60e-9 2e-5 -0.12 0.025 12.0 4e-5] traces windows
    recovery_found [fit::recovery 20e-9 $traces $windows] {60e-9 2e-5 -0.12 0.025 12.0 4e-5} 0.05
} -result within

test fit-10.2 {a positive centre, a negative coupling and a negative gain are found with their signs} -body {
    lassign [planted_recovery 60e-9 2e-5 0.12 0.025 -12.0 -4e-5] traces windows
    recovery_found [fit::recovery 20e-9 $traces $windows] {60e-9 2e-5 0.12 0.025 -12.0 -4e-5} 0.05
} -result within

test fit-10.7 {a recovery that ends within a hold, as at fast, is found} -body {
    lassign [planted_recovery 40e-9 5e-7 -0.265 0.038 8.5 7e-5] traces windows
    recovery_found [fit::recovery 20e-9 $traces $windows] {40e-9 5e-7 -0.265 0.038 8.5 7e-5} 0.05
} -result within

test fit-10.3 {too few windows} -body {
    lassign [planted_recovery 60e-9 2e-5 -0.12 0.025 12.0 4e-5] traces windows
    fit::recovery 20e-9 $traces [lrange $windows 0 6]
} -returnCodes error -result {7 windows are too few for the recovery fit, which needs at least 8}

test fit-10.4 {a window past its trace} -body {
    lassign [planted_recovery 60e-9 2e-5 -0.12 0.025 12.0 4e-5] traces windows
    fit::recovery 20e-9 $traces [linsert $windows 0 {0 4900 5000 1e-6}]
} -returnCodes error -result {window "0 4900 5000 1e-6" does not lie within its trace}

test fit-10.5 {a garbled drift} -body {
    lassign [planted_recovery 60e-9 2e-5 -0.12 0.025 12.0 4e-5] traces windows
    fit::recovery 20e-9 $traces [linsert $windows 0 {0 10 20 1e-6x}]
} -returnCodes error -result {drift 0 is not a finite number: "1e-6x"}

test fit-10.6 {windows with no drift} -body {
    lassign [planted_recovery 60e-9 2e-5 -0.12 0.025 12.0 4e-5] traces windows
    set flat {}
    foreach window $windows {
        lappend flat [lreplace $window 3 3 0.0]
    }
    fit::recovery 20e-9 $traces $flat
} -returnCodes error -result {the windows show no recovery}

cleanupTests
