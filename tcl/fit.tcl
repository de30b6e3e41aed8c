package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] number.tcl]

namespace eval fit {
    namespace export least_squares polynomial evaluate chebyshev evaluate_chebyshev quadratic2 evaluate2 \
        exponential sample crossing integral window resample recovery_state recovery minimize
}

proc fit::check_numbers {name values} {
    number::check_all $name $values
}

proc fit::check_points {minimum args} {
    set count [llength [lindex $args 1]]
    foreach {name values} $args {
        check_numbers $name $values
        if {[llength $values] != $count} {
            error "$name holds [llength $values] values, expected $count as in [lindex $args 0]"
        }
    }
    if {$count < $minimum} {
        error "$count points are too few, the fit needs at least $minimum"
    }
}

# least squares by Householder QR: rows of the design matrix against values;
# a column that is a combination of the others fails rather than giving a guess

# x less 2 (v.x / v.v) v, over the entries from k on
proc fit::reflect {v vv k x} {
    set dot 0.0
    for {set i $k} {$i < [llength $x]} {incr i} {
        set dot [expr {$dot + [lindex $v $i] * [lindex $x $i]}]
    }
    set scale [expr {2.0 * $dot / $vv}]
    for {set i $k} {$i < [llength $x]} {incr i} {
        lset x $i [expr {[lindex $x $i] - $scale * [lindex $v $i]}]
    }
    return $x
}

proc fit::least_squares {rows values} {
    set count [llength $rows]
    if {$count == 0} {
        error "no rows to fit"
    }
    set width [llength [lindex $rows 0]]
    if {$width == 0} {
        error "design rows hold no columns"
    }
    if {$count < $width} {
        error "$count rows are too few for $width unknowns"
    }
    if {[llength $values] != $count} {
        error "[llength $values] values for $count rows"
    }

    # columns, so that a reflection touches one list at a time
    set columns {}
    for {set j 0} {$j < $width} {incr j} {
        set column {}
        foreach row $rows {
            if {[llength $row] != $width} {
                error "design row of [llength $row] columns, expected $width"
            }
            lappend column [expr {double([lindex $row $j])}]
        }
        lappend columns $column
    }
    set b {}
    foreach value $values {
        lappend b [expr {double($value)}]
    }

    set diagonal {}
    for {set k 0} {$k < $width} {incr k} {
        set column [lindex $columns $k]
        set norm 0.0
        for {set i $k} {$i < $count} {incr i} {
            set norm [expr {$norm + [lindex $column $i] ** 2}]
        }
        set norm [expr {sqrt($norm)}]
        set head [lindex $column $k]
        set alpha [expr {$head > 0 ? -$norm : $norm}]
        lappend diagonal $alpha
        if {$norm == 0.0} {
            continue
        }

        # reflection vector v = x - alpha e_k, applied to the later columns and to b
        set v [lrepeat $count 0.0]
        lset v $k [expr {$head - $alpha}]
        for {set i [expr {$k + 1}]} {$i < $count} {incr i} {
            lset v $i [lindex $column $i]
        }
        set vv 0.0
        for {set i $k} {$i < $count} {incr i} {
            set vv [expr {$vv + [lindex $v $i] ** 2}]
        }
        if {$vv == 0.0} {
            continue
        }
        for {set j [expr {$k + 1}]} {$j < $width} {incr j} {
            lset columns $j [reflect $v $vv $k [lindex $columns $j]]
        }
        set b [reflect $v $vv $k $b]
    }

    # rank from the diagonal of R, scaled by each column's own size
    for {set k 0} {$k < $width} {incr k} {
        set size 0.0
        foreach row $rows {
            set size [expr {max($size, abs(double([lindex $row $k])))}]
        }
        if {$size == 0.0 || abs([lindex $diagonal $k]) <= 1e-10 * $size * sqrt($count)} {
            error "column $k of the fit is zero or a combination of the others, so its coefficient is not determined"
        }
    }

    # back substitution
    set solution [lrepeat $width 0.0]
    for {set k [expr {$width - 1}]} {$k >= 0} {incr k -1} {
        set sum [lindex $b $k]
        for {set j [expr {$k + 1}]} {$j < $width} {incr j} {
            set sum [expr {$sum - [lindex $columns $j $k] * [lindex $solution $j]}]
        }
        lset solution $k [expr {$sum / [lindex $diagonal $k]}]
    }
    return $solution
}

proc fit::check_order {order} {
    if {![string is integer -strict $order] || $order < 0} {
        error "polynomial order must be a non-negative integer, got \"$order\""
    }
}

# coefficients c0 .. c_order of sum c_k (x - center)^k
proc fit::polynomial {xs ys order {center 0.0}} {
    check_order $order
    check_numbers center [list $center]
    check_points [expr {$order + 2}] x $xs y $ys
    set rows {}
    foreach x $xs {
        set row {}
        set power 1.0
        set offset [expr {double($x) - $center}]
        for {set k 0} {$k <= $order} {incr k} {
            lappend row $power
            set power [expr {$power * $offset}]
        }
        lappend rows $row
    }
    least_squares $rows $ys
}

proc fit::evaluate {coefficients x {center 0.0}} {
    set offset [expr {double($x) - $center}]
    set value 0.0
    foreach coefficient [lreverse $coefficients] {
        set value [expr {$value * $offset + $coefficient}]
    }
    return $value
}

# Chebyshev series sum c_k T_k(s), s = (2x - low - high) / (high - low), so that
# on a full-scale sine from low to high the k-th term is the k-th harmonic alone

proc fit::check_span {low high} {
    check_numbers span [list $low $high]
    if {$high <= $low} {
        error "span from $low to $high is empty"
    }
}

proc fit::chebyshev_terms {x low high order} {
    set s [expr {(2.0 * $x - $low - $high) / ($high - $low)}]
    set terms [list 1.0 $s]
    for {set k 2} {$k <= $order} {incr k} {
        lappend terms [expr {2.0 * $s * [lindex $terms end] - [lindex $terms end-1]}]
    }
    lrange $terms 0 $order
}

proc fit::chebyshev {xs ys order low high} {
    check_order $order
    check_span $low $high
    check_points [expr {$order + 2}] x $xs y $ys
    set rows {}
    foreach x $xs {
        lappend rows [chebyshev_terms $x $low $high $order]
    }
    least_squares $rows $ys
}

proc fit::evaluate_chebyshev {coefficients x low high} {
    check_span $low $high
    set value 0.0
    foreach coefficient $coefficients term [chebyshev_terms $x $low $high [expr {[llength $coefficients] - 1}]] {
        set value [expr {$value + $coefficient * $term}]
    }
    return $value
}

# 2-D quadratic in (x - center) and (y - center), coefficients in the order
# c00 c10 c01 c20 c11 c02, the first index the power of x
proc fit::quadratic2 {xs ys zs {center 0.0}} {
    check_numbers center [list $center]
    check_points 7 x $xs y $ys z $zs
    set rows {}
    foreach x $xs y $ys {
        set p [expr {double($x) - $center}]
        set q [expr {double($y) - $center}]
        lappend rows [list 1.0 $p $q [expr {$p * $p}] [expr {$p * $q}] [expr {$q * $q}]]
    }
    least_squares $rows $zs
}

proc fit::evaluate2 {coefficients x y {center 0.0}} {
    if {[llength $coefficients] != 6} {
        error "a 2-D quadratic has 6 coefficients, got [llength $coefficients]"
    }
    lassign $coefficients c00 c10 c01 c20 c11 c02
    set p [expr {double($x) - $center}]
    set q [expr {double($y) - $center}]
    expr {$c00 + $c10 * $p + $c01 * $q + $c20 * $p * $p + $c11 * $p * $q + $c02 * $q * $q}
}

# y = offset + amplitude exp(-(t - t0)/tau), t0 the first time
# offset and amplitude are linear for a given tau, so only tau is searched:
# a log-spaced scan brackets the least residual, and golden sections refine it
proc fit::exponential {ts ys} {
    check_points 5 t $ts y $ys
    set t0 [lindex $ts 0]
    set shifted {}
    set previous {}
    foreach t $ts {
        set value [expr {double($t) - $t0}]
        if {$previous ne "" && $value <= $previous} {
            error "times must rise strictly, but $t follows [expr {$previous + $t0}]"
        }
        lappend shifted $value
        set previous $value
    }
    set span [lindex $shifted end]
    set smallest $span
    for {set i 1} {$i < [llength $shifted]} {incr i} {
        set smallest [expr {min($smallest, [lindex $shifted $i] - [lindex $shifted [expr {$i - 1}]])}]
    }

    set low [expr {log($smallest / 10.0)}]
    set high [expr {log($span * 10.0)}]
    set steps 80
    set best ""
    set scan {}
    for {set i 0} {$i <= $steps} {incr i} {
        set logtau [expr {$low + ($high - $low) * $i / $steps}]
        set residual [exponential_residual $shifted $ys [expr {exp($logtau)}]]
        lappend scan $residual
        if {$best eq "" || $residual < [lindex $scan $best]} {
            set best $i
        }
    }
    if {$best == 0 || $best == $steps} {
        error "no decay time between [expr {$smallest / 10.0}] and [expr {$span * 10.0}] fits the record"
    }

    set ratio [expr {(sqrt(5.0) - 1.0) / 2.0}]
    set a [expr {$low + ($high - $low) * ($best - 1) / $steps}]
    set b [expr {$low + ($high - $low) * ($best + 1) / $steps}]
    set c [expr {$b - $ratio * ($b - $a)}]
    set d [expr {$a + $ratio * ($b - $a)}]
    set fc [exponential_residual $shifted $ys [expr {exp($c)}]]
    set fd [exponential_residual $shifted $ys [expr {exp($d)}]]
    for {set i 0} {$i < 100 && ($b - $a) > 1e-9} {incr i} {
        if {$fc < $fd} {
            set b $d
            set d $c
            set fd $fc
            set c [expr {$b - $ratio * ($b - $a)}]
            set fc [exponential_residual $shifted $ys [expr {exp($c)}]]
        } else {
            set a $c
            set c $d
            set fc $fd
            set d [expr {$a + $ratio * ($b - $a)}]
            set fd [exponential_residual $shifted $ys [expr {exp($d)}]]
        }
    }
    set tau [expr {exp(($a + $b) / 2.0)}]
    set solution [exponential_linear $shifted $ys $tau]
    if {$solution eq ""} {
        error "the record does not resolve a decay"
    }
    lassign $solution offset amplitude residual
    if {$amplitude == 0.0} {
        error "the record does not decay"
    }
    dict create offset $offset amplitude $amplitude tau $tau \
        rms [expr {sqrt($residual / [llength $ys])}] start $t0
}

# offset and amplitude for a given tau in closed form, about the means
proc fit::exponential_linear {ts ys tau} {
    set count [llength $ts]
    set decays {}
    set decay_sum 0.0
    set value_sum 0.0
    foreach t $ts y $ys {
        set decay [expr {exp(-$t / $tau)}]
        lappend decays $decay
        set decay_sum [expr {$decay_sum + $decay}]
        set value_sum [expr {$value_sum + $y}]
    }
    set decay_mean [expr {$decay_sum / $count}]
    set value_mean [expr {$value_sum / $count}]
    set spread 0.0
    set product 0.0
    set variation 0.0
    foreach decay $decays y $ys {
        set d [expr {$decay - $decay_mean}]
        set e [expr {$y - $value_mean}]
        set spread [expr {$spread + $d * $d}]
        set product [expr {$product + $d * $e}]
        set variation [expr {$variation + $e * $e}]
    }
    # a decay that is flat over the record, or gone after its first point, is not resolved
    if {$spread <= 1e-12 * $count || $spread <= 1e-12} {
        return {}
    }
    set amplitude [expr {$product / $spread}]
    list [expr {$value_mean - $amplitude * $decay_mean}] $amplitude \
        [expr {max(0.0, $variation - $amplitude * $product)}]
}

proc fit::exponential_residual {ts ys tau} {
    set solution [exponential_linear $ts $ys $tau]
    if {$solution eq ""} {
        return Inf
    }
    lindex $solution 2
}

# waveform measures on simulator tables: times rising, linear between points

proc fit::check_wave {ts ys} {
    check_points 2 t $ts y $ys
    set previous ""
    foreach t $ts {
        if {$previous ne "" && $t < $previous} {
            error "times must not fall, but $t follows $previous"
        }
        set previous $t
    }
}

# index of the last point at or before t
proc fit::locate {ts t} {
    set low 0
    set high [expr {[llength $ts] - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $ts $middle] <= $t} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return $low
}

proc fit::sample {ts ys t} {
    check_wave $ts $ys
    if {$t < [lindex $ts 0] || $t > [lindex $ts end]} {
        error "time $t lies outside the waveform, [lindex $ts 0] to [lindex $ts end]"
    }
    set i [locate $ts $t]
    set j [expr {min($i + 1, [llength $ts] - 1)}]
    set t0 [lindex $ts $i]
    set t1 [lindex $ts $j]
    if {$t1 == $t0} {
        return [expr {double([lindex $ys $j])}]
    }
    set y0 [lindex $ys $i]
    set y1 [lindex $ys $j]
    expr {double($y0) + ($y1 - $y0) * ($t - $t0) / ($t1 - $t0)}
}

# first time after start where y passes level going up (rise) or down (fall)
proc fit::crossing {ts ys level direction {start ""}} {
    check_wave $ts $ys
    if {$direction ni {rise fall}} {
        error "direction must be rise or fall, got \"$direction\""
    }
    if {$start eq ""} {
        set start [lindex $ts 0]
    }
    set count [llength $ts]
    for {set i [locate $ts $start]} {$i < $count - 1} {incr i} {
        set y0 [lindex $ys $i]
        set y1 [lindex $ys [expr {$i + 1}]]
        set passed [expr {$direction eq "rise" ? $y0 < $level && $y1 >= $level : $y0 > $level && $y1 <= $level}]
        if {!$passed} continue
        set t0 [lindex $ts $i]
        set t1 [lindex $ts [expr {$i + 1}]]
        set t [expr {$t0 + ($level - $y0) * ($t1 - $t0) / ($y1 - $y0)}]
        if {$t >= $start} {
            return $t
        }
    }
    error "no $direction through $level after $start"
}

# trapezoidal integral from start to stop
proc fit::integral {ts ys start stop} {
    check_wave $ts $ys
    if {$stop <= $start} {
        error "integral from $start to $stop is empty"
    }
    set times [list $start]
    set values [list [sample $ts $ys $start]]
    set count [llength $ts]
    for {set i [expr {[locate $ts $start] + 1}]} {$i < $count && [lindex $ts $i] < $stop} {incr i} {
        lappend times [lindex $ts $i]
        lappend values [lindex $ys $i]
    }
    lappend times $stop
    lappend values [sample $ts $ys $stop]
    set sum 0.0
    for {set i 1} {$i < [llength $times]} {incr i} {
        set k [expr {$i - 1}]
        set sum [expr {$sum + ([lindex $times $i] - [lindex $times $k]) \
            * ([lindex $values $i] + [lindex $values $k]) / 2.0}]
    }
    return $sum
}

# points from start to stop, both ends included
proc fit::window {ts ys start stop} {
    check_wave $ts $ys
    set times {}
    set values {}
    set count [llength $ts]
    for {set i [locate $ts $start]} {$i < $count} {incr i} {
        set t [lindex $ts $i]
        if {$t > $stop} break
        if {$t < $start} continue
        lappend times $t
        lappend values [lindex $ys $i]
    }
    list $times $values
}

# values at start + i step for i = 0 .. count - 1, linear between points
proc fit::resample {ts ys start step count} {
    check_wave $ts $ys
    if {![string is integer -strict $count] || $count < 1} {
        error "point count must be a positive integer, got \"$count\""
    }
    check_numbers grid [list $start $step]
    if {$step <= 0} {
        error "grid step must be positive, got $step"
    }
    set stop [expr {$start + ($count - 1) * $step}]
    if {$start < [lindex $ts 0] || $stop > [lindex $ts end] * (1.0 + 1e-12)} {
        error "grid from $start to $stop lies outside the waveform, [lindex $ts 0] to [lindex $ts end]"
    }
    set values {}
    set j [locate $ts $start]
    set last [expr {[llength $ts] - 1}]
    for {set i 0} {$i < $count} {incr i} {
        set t [expr {$start + $i * $step}]
        while {$j < $last - 1 && [lindex $ts [expr {$j + 1}]] <= $t} {
            incr j
        }
        set k [expr {min($j + 1, $last)}]
        set t0 [lindex $ts $j]
        set t1 [lindex $ts $k]
        if {$t1 <= $t0} {
            lappend values [expr {double([lindex $ys $k])}]
        } else {
            set y0 [lindex $ys $j]
            lappend values [expr {$y0 + ([lindex $ys $k] - $y0) * min(1.0, ($t - $t0) / ($t1 - $t0))}]
        }
    }
    return $values
}

# recovery state of the comparator fixture, as in the model: on a grid of step
# seconds, u moves by du/dt = 1 - lambda u with
#   lambda = 1 / (tau_on (1 + exp(-(d - center) / width))) + 1 / tau_off
# and ln u by coupling times each change of the side's own level, scaled by
# the share of the device that is off, 1 / (1 + exp((d - center) / width)),
# because an on device's drain is held by its load; d is the difference at the
# start of each step, and u starts settled; returns ln u at every point
proc fit::recovery_state {differences levels step tau_on tau_off center width coupling} {
    check_numbers difference $differences
    check_numbers level $levels
    check_numbers parameter [list $step $tau_on $tau_off $center $width $coupling]
    if {$step <= 0 || $tau_on <= 0 || $tau_off <= 0 || $width <= 0} {
        error "step, time constants and width must be positive, got $step, $tau_on, $tau_off, $width"
    }
    if {[llength $differences] == 0} {
        error "no differences to run the state on"
    }
    if {[llength $levels] != [llength $differences]} {
        error "[llength $levels] levels for [llength $differences] differences"
    }
    recovery_run $differences $levels $step $tau_on $tau_off $center $width $coupling
}

proc fit::recovery_run {differences levels step tau_on tau_off center width coupling} {
    set rate_off [expr {1.0 / $tau_off}]
    set states {}
    set u ""
    foreach d $differences v $levels {
        if {$u ne ""} {
            set decay [expr {exp(-$rate * $step)}]
            set u [expr {$u * $decay + (1.0 - $decay) / $rate}]
            if {$v != $previous} {
                set u [expr {$u * exp($coupling * $off * ($v - $previous))}]
            }
        }
        set argument [expr {-($d - $center) / $width}]
        if {$argument > 700.0} {
            set rate $rate_off
            set off 1.0
        } else {
            set ratio [expr {exp($argument)}]
            set rate [expr {1.0 / ($tau_on * (1.0 + $ratio)) + $rate_off}]
            set off [expr {$ratio / (1.0 + $ratio)}]
        }
        if {$u eq ""} {
            set u [expr {1.0 / $rate}]
        }
        set previous $v
        lappend states [expr {log($u)}]
    }
    return $states
}

# Nelder-Mead simplex: the point where the command, called with a point
# appended, returns its least value; scales set the first simplex
proc fit::minimize {command start scales {iterations 400} {tolerance 1e-10}} {
    check_numbers start $start
    check_numbers scale $scales
    set n [llength $start]
    if {$n == 0 || [llength $scales] != $n} {
        error "[llength $scales] scales for [llength $start] coordinates"
    }
    set simplex [list $start]
    for {set i 0} {$i < $n} {incr i} {
        set point $start
        lset point $i [expr {[lindex $point $i] + [lindex $scales $i]}]
        lappend simplex $point
    }
    set values {}
    foreach point $simplex {
        lappend values [minimize_value $command $point]
    }
    for {set iteration 0} {$iteration < $iterations} {incr iteration} {
        set order [lsort -real -indices $values]
        set sorted {}
        set sorted_values {}
        foreach index $order {
            lappend sorted [lindex $simplex $index]
            lappend sorted_values [lindex $values $index]
        }
        set simplex $sorted
        set values $sorted_values
        set best [lindex $values 0]
        set worst [lindex $values end]
        if {$worst - $best <= $tolerance * (abs($best) + $tolerance)} {
            break
        }

        # centroid of all but the worst
        set centroid [lrepeat $n 0.0]
        foreach point [lrange $simplex 0 end-1] {
            for {set i 0} {$i < $n} {incr i} {
                lset centroid $i [expr {[lindex $centroid $i] + [lindex $point $i] / $n}]
            }
        }
        set reflected [minimize_along $centroid [lindex $simplex end] -1.0]
        set reflected_value [minimize_value $command $reflected]
        if {$reflected_value < $best} {
            set expanded [minimize_along $centroid [lindex $simplex end] -2.0]
            set expanded_value [minimize_value $command $expanded]
            if {$expanded_value < $reflected_value} {
                lset simplex end $expanded
                lset values end $expanded_value
            } else {
                lset simplex end $reflected
                lset values end $reflected_value
            }
            continue
        }
        if {$reflected_value < [lindex $values end-1]} {
            lset simplex end $reflected
            lset values end $reflected_value
            continue
        }
        set contracted [minimize_along $centroid [lindex $simplex end] 0.5]
        set contracted_value [minimize_value $command $contracted]
        if {$contracted_value < $worst} {
            lset simplex end $contracted
            lset values end $contracted_value
            continue
        }

        # shrink towards the best
        set first [lindex $simplex 0]
        for {set j 1} {$j <= $n} {incr j} {
            set point [minimize_along $first [lindex $simplex $j] 0.5]
            lset simplex $j $point
            lset values $j [minimize_value $command $point]
        }
    }
    set index [lindex [lsort -real -indices $values] 0]
    if {![expr {[lindex $values $index] < Inf}]} {
        error "no point of the search gives a finite value"
    }
    list [lindex $simplex $index] [lindex $values $index]
}

# centroid + factor (point - centroid)
proc fit::minimize_along {centroid point factor} {
    set result {}
    foreach c $centroid p $point {
        lappend result [expr {$c + $factor * ($p - $c)}]
    }
    return $result
}

proc fit::minimize_value {command point} {
    set value [{*}$command $point]
    if {![string is double -strict $value] || $value != $value} {
        error "the search command returned \"$value\" at $point"
    }
    return $value
}

# recovery fit: tau_on, tau_off, center, width and coupling of recovery_state
# and the gain that turns ln u into volts at the hold node, from drifts read
# over windows; each trace is {differences levels} on one grid, and each
# window is {trace from to drift}, from and to being grid indices
proc fit::recovery {step traces windows} {
    check_numbers step [list $step]
    if {$step <= 0} {
        error "grid step must be positive, got $step"
    }
    if {[llength $traces] == 0} {
        error "no traces to fit the recovery on"
    }
    set index 0
    foreach trace $traces {
        if {[llength $trace] != 2} {
            error "trace $index is not {differences levels}"
        }
        lassign $trace differences levels
        if {[llength $differences] < 2 || [llength $levels] != [llength $differences]} {
            error "trace $index holds [llength $differences] differences and [llength $levels] levels"
        }
        check_numbers "trace $index difference" $differences
        check_numbers "trace $index level" $levels
        incr index
    }
    if {[llength $windows] < 8} {
        error "[llength $windows] windows are too few for the recovery fit, which needs at least 8"
    }
    foreach window $windows {
        if {[llength $window] != 4} {
            error "window \"$window\" is not {trace from to drift}"
        }
        lassign $window trace from to drift
        foreach value [list $trace $from $to] {
            if {![string is integer -strict $value]} {
                error "window \"$window\" holds \"$value\" where an index belongs"
            }
        }
        if {$trace < 0 || $trace >= [llength $traces]} {
            error "window \"$window\" names trace $trace of [llength $traces]"
        }
        if {$from < 0 || $to <= $from || $to >= [llength [lindex $traces $trace 0]]} {
            error "window \"$window\" does not lie within its trace"
        }
        check_numbers drift [list $drift]
    }

    # coarse grid for a start, then the simplex in logarithms of the times and width
    set grid {}
    foreach tau_on [list [expr {2.0 * $step}] [expr {20.0 * $step}]] {
        foreach tau_off {5e-7 5e-6 3e-5 2e-4} {
            foreach center {-0.3 -0.15 0.0 0.15 0.3} {
                foreach width {0.015 0.05} {
                    foreach coupling {-15.0 0.0 15.0} {
                        set point [list [expr {log($tau_on)}] [expr {log($tau_off)}] $center [expr {log($width)}] $coupling]
                        lappend grid [list $point [recovery_residual $step $traces $windows $point]]
                    }
                }
            }
        }
    }

    # the grid's best point can lie in another basin than the least residual
    # (seen at fast, 4.7 against 0.57 uV), so one simplex runs from each of the
    # best three, and the best end is started again twice, because a simplex
    # can stall on a ridge
    set best ""
    foreach start [lrange [lsort -real -index 1 $grid] 0 2] {
        set found [minimize [list fit::recovery_residual $step $traces $windows] [lindex $start 0] \
            {1.0 1.0 0.05 0.5 5.0} 400 1e-9]
        if {$best eq "" || [lindex $found 1] < [lindex $best 1]} {
            set best $found
        }
    }
    set point [lindex $best 0]
    for {set round 0} {$round < 2} {incr round} {
        lassign [minimize [list fit::recovery_residual $step $traces $windows] $point {1.0 1.0 0.05 0.5 5.0} 400 1e-9] point value
    }
    lassign $point log_on log_off center log_width coupling
    lassign [recovery_gain $step $traces $windows $point] gain residual
    if {$gain == 0.0} {
        error "the windows show no recovery"
    }
    dict create tau_on [expr {exp($log_on)}] tau_off [expr {exp($log_off)}] center $center \
        width [expr {exp($log_width)}] coupling $coupling gain $gain rms [expr {sqrt($residual / [llength $windows])}]
}

# gain in closed form and the residual that it leaves
proc fit::recovery_gain {step traces windows point} {
    lassign $point log_on log_off center log_width coupling
    set states {}
    foreach trace $traces {
        lassign $trace differences levels
        lappend states [recovery_run $differences $levels $step [expr {exp($log_on)}] [expr {exp($log_off)}] \
            $center [expr {exp($log_width)}] $coupling]
    }
    set product 0.0
    set spread 0.0
    set variation 0.0
    foreach window $windows {
        lassign $window trace from to drift
        set change [expr {[lindex $states $trace $to] - [lindex $states $trace $from]}]
        set product [expr {$product + $change * $drift}]
        set spread [expr {$spread + $change * $change}]
        set variation [expr {$variation + $drift * $drift}]
    }
    if {$spread == 0.0} {
        return [list 0.0 $variation]
    }
    list [expr {$product / $spread}] [expr {max(0.0, $variation - $product * $product / $spread)}]
}

# tau_on below the grid step, where it trades with the centre, tau_off above
# 10 ms or below 10 tau_on, a width outside 1 mV to 1 V, a centre beyond the
# input range and a coupling beyond 200 per volt are out of bounds
proc fit::recovery_residual {step traces windows point} {
    lassign $point log_on log_off center log_width coupling
    if {$log_on < log($step) || $log_off > log(1e-2) || $log_off < $log_on + log(10.0)
            || $log_width < log(1e-3) || $log_width > 0.0 || abs($center) > 0.8 || abs($coupling) > 200.0} {
        return Inf
    }
    lindex [recovery_gain $step $traces $windows $point] 1
}
