package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] number.tcl]

namespace eval fit {
    namespace export least_squares polynomial evaluate quadratic2 evaluate2 exponential \
        sample crossing integral window
}

proc fit::check_numbers {name values} {
    set index 0
    foreach value $values {
        if {![number::is_decimal $value]} {
            error "$name $index is not a finite number: \"$value\""
        }
        incr index
    }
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
