package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl stress.tcl]

proc deck_cards {name} {
    set path [file join $::root benches $name]
    set channel [open $path]
    set text [read $channel]
    close $channel
    set cards {}
    foreach {number card} [stress::cards $text $path] {
        lappend cards $card
    }
    return $cards
}

# a SPICE number with an n or u suffix, or a braced expression of vdd and the
# given parameters, with vdd at 1
proc value_of {text {parameters {}}} {
    set text [string trim $text "{}"]
    set text [string map [concat vdd 1.0 $parameters] $text]
    regsub -all {([0-9.]+)n\M} $text {\1e-9} text
    regsub -all {([0-9.]+)u\M} $text {\1e-6} text
    if {[catch {expr $text} value]} {
        error "not a value: $text"
    }
    return $value
}

# arguments of a source's waveform, braced expressions kept whole
proc waveform {cards source kind} {
    foreach card $cards {
        if {[regexp "^$source\\s+\\S+\\s+\\S+\\s+$kind\\((.*)\\)\$" $card -> body]} {
            return [regexp -all -inline {\{[^\}]*\}|[^\s\{\}]+} $body]
        }
    }
    error "no $kind source $source"
}

# edges of a pwl source as {start rise|fall}
proc pwl_edges {cards source} {
    set points [waveform $cards $source pwl]
    if {[llength $points] % 2} {
        error "$source: odd number of pwl values"
    }
    set edges {}
    set last ""
    foreach {time level} $points {
        set time [value_of $time]
        set level [value_of $level]
        if {$last ne "" && $level != $last} {
            lappend edges [list $start [expr {$level > $last ? "rise" : "fall"}]]
        }
        set start $time
        set last $level
    }
    return $edges
}

# delay and period of every edge_points instance
proc patterns {cards {parameters {}}} {
    set found {}
    foreach card $cards {
        set words [stress::words $card]
        if {[string index [lindex $words 0] 0] eq "x" && "edge_points" in $words} {
            set settings [stress::parameters $words]
            lappend found [value_of [dict get $settings delay] $parameters] \
                [value_of [dict get $settings period] $parameters]
        }
    }
    return $found
}

proc covered {time patterns} {
    foreach {delay period} $patterns {
        set count [expr {($time - $delay) / $period}]
        if {$count > -1e-6 && abs($count - round($count)) < 1e-6} {
            return 1
        }
    }
    return 0
}

# state of a signal at a time, from its edges and its level at t = 0
proc level_at {edges time initial} {
    set level $initial
    foreach edge $edges {
        lassign $edge start kind
        if {$start > $time} break
        set level [expr {$kind eq "rise"}]
    }
    return $level
}

# run lengths of a list, as value count pairs
proc runs {values} {
    set result {}
    foreach value $values {
        if {[llength $result] && [lindex $result end-1] == $value} {
            lset result end [expr {[lindex $result end] + 1}]
        } else {
            lappend result $value 1
        }
    }
    return $result
}

# edges of the clock gated by en: a track starts on the later of a clk rise
# and an en rise, and a sample is taken on the earlier of a clk fall and an en fall
proc gated_edges {clk en} {
    set edges {}
    foreach edge [lsort -real -index 0 [concat $clk $en]] {
        lassign $edge start
        set before [expr {[level_at $clk [expr {$start - 1e-12}] 0] && [level_at $en [expr {$start - 1e-12}] 0]}]
        set after [expr {[level_at $clk $start 0] && [level_at $en $start 0]}]
        if {$after != $before} {
            lappend edges [list $start [expr {$after ? "rise" : "fall"}]]
        }
    }
    return $edges
}

set rate [deck_cards rate.sp]

test rate-1.1 {every clk and en edge of the rate bench starts on a pattern of time points} -body {
    set patterns [patterns $rate]
    set missed {}
    set edges [concat [pwl_edges $rate vclk] [pwl_edges $rate ven]]
    foreach edge $edges {
        if {![covered [lindex $edge 0] $patterns]} {
            lappend missed $edge
        }
    }
    list [llength $edges] $missed
} -result {42 {}}

test rate-1.2 {the rate bench runs two clocks at 250 kS/s, thirteen at 1 MS/s and two at 250 kS/s, changing rate while clk is low} -body {
    set highs {}
    set lows {}
    foreach {first second} [lrange [pwl_edges $rate vclk] 0 end-1] {
        lappend highs [expr {round(([lindex $second 0] - [lindex $first 0]) * 1e9)}]
    }
    foreach {first second} [lrange [pwl_edges $rate vclk] 1 end] {
        lappend lows [expr {round(([lindex $second 0] - [lindex $first 0]) * 1e9)}]
    }
    list [runs $highs] [runs $lows]
} -result {{2000 2 250 13 2000 2} {2000 1 750 13 2000 3}}

test rate-1.3 {en edges of the rate bench lie in hold or 1 ns from a clk edge, before and after both} -body {
    set clk [pwl_edges $rate vclk]
    set placement {}
    foreach edge [pwl_edges $rate ven] {
        lassign $edge start kind
        set near ""
        foreach clock_edge $clk {
            set offset [expr {($start - [lindex $clock_edge 0]) * 1e9}]
            if {abs(abs($offset) - 1.0) < 1e-3} {
                set near [list [expr {$offset < 0 ? "before" : "after"}] \
                    [expr {[lindex $clock_edge 1] eq "rise" ? "rising" : "falling"}]]
            }
        }
        if {$near eq "" && ![level_at $clk $start 0]} {
            set near {in hold}
        }
        lappend placement [list $kind {*}$near]
    }
    return $placement
} -result {{rise in hold} {fall in hold} {rise in hold} {fall before falling} {rise after rising} {fall after falling} {rise before rising}}

# sampling and strobe times of the rate bench's measurement
proc composed {cards name} {
    foreach card $cards {
        if {[regexp "^compose\\s+$name\\s+values\\s+(.*)\$" $card -> values]} {
            return [lmap value $values {value_of $value}]
        }
    }
    error "no composed vector $name"
}

test rate-1.4 {each sample of the rate bench is taken on a falling edge of the gated clock and strobed 10 ns before the clk rise of the next track} -body {
    set clk [pwl_edges $rate vclk]
    set gated [gated_edges $clk [pwl_edges $rate ven]]
    set falls {}
    set strobes {}
    foreach edge $gated {
        lassign $edge start kind
        if {$kind eq "fall"} {
            lappend falls $start
        } elseif {[llength $falls] > [llength $strobes]} {
            set rise ""
            foreach clock_edge $clk {
                if {[lindex $clock_edge 1] eq "rise" && [lindex $clock_edge 0] <= $start + 1e-12} {
                    set rise [lindex $clock_edge 0]
                }
            }
            lappend strobes [expr {$rise - 10e-9}]
        }
    }
    set samples [composed $rate tsample]
    set judged [composed $rate tstrobe]
    set differences {}
    foreach sample $samples strobe $judged fall [lrange $falls 0 [llength $samples]-1] \
            expected [lrange $strobes 0 [llength $samples]-1] {
        if {abs($sample - $fall) > 1e-12 || abs($strobe - $expected) > 1e-12} {
            lappend differences [list $sample $fall $strobe $expected]
        }
    }
    list [llength $samples] [llength $falls] $differences
} -result {12 12 {}}

test rate-1.5 {the input alternates in sign with opposite full-scale extremes across every change and moves only in hold} -body {
    set clk [pwl_edges $rate vclk]
    set en [pwl_edges $rate ven]
    set gated [gated_edges $clk $en]
    set positive [waveform $rate vinp pwl]
    set negative [waveform $rate vinn pwl]
    set levels {}
    foreach time [composed $rate tsample] {
        set level ""
        foreach {tp vp} $positive {tn vn} $negative {
            if {[value_of $tp] > $time} break
            set level [expr {round(($vp - $vn) * 10) / 10.0}]
        }
        lappend levels $level
    }
    set moving {}
    foreach {time value} $positive {
        set time [value_of $time]
        if {[level_at $gated $time 0] || [level_at $gated [expr {$time + 2e-9}] 0]} {
            lappend moving $time
        }
    }
    list $levels $moving
} -result {{-0.5 0.8 -0.8 0.8 -0.8 0.8 -0.8 0.8 -0.8 0.8 -0.8 0.3} {}}

set startup [deck_cards startup_1m.sp]

test rate-2.1 {the startup_1m clock is 250 ns high in each 1 us, with both edges on its time points, in either start} -body {
    set report {}
    foreach high {0 1} {
        set parameters [list clk_high $high]
        lassign [waveform $startup vclk pulse] first second delay rise fall width period
        lassign [lmap value [list $first $delay $rise $fall $width $period] {value_of $value $parameters}] \
            first delay rise fall width period
        set second_edge [expr {$delay + $rise + $width}]
        set high_time [expr {$first > 0 ? $period - ($second_edge - $delay) : $second_edge - $delay}]
        set patterns [patterns $startup $parameters]
        lappend report $high [expr {round($high_time * 1e9)}] [expr {round($period * 1e9)}] \
            [covered $delay $patterns] [covered $second_edge $patterns] [covered [expr {$delay + $period}] $patterns]
    }
    return $report
} -result {0 250 1000 1 1 1 1 250 1000 1 1 1}

test rate-3.1 {a deck without the source fails} -body {
    pwl_edges [deck_cards rate.sp] vnone
} -returnCodes error -result {no pwl source vnone}

test rate-3.2 {a garbled value fails} -body {
    value_of 1.0x
} -returnCodes error -result {not a value: 1.0x}

test rate-3.3 {a missing deck fails} -body {
    deck_cards no_such.sp
} -returnCodes error -match glob -result {couldn't open *no_such.sp*}

cleanupTests
