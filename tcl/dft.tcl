package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] number.tcl]

namespace eval dft {
    namespace export analyze read_record relative spectrum
}

proc dft::check_record {samples length fundamental} {
    if {![string is integer -strict $length] || $length < 8} {
        error "record length must be an integer of at least 8, got \"$length\""
    }
    if {![string is integer -strict $fundamental] \
            || $fundamental < 1 || 2 * $fundamental >= $length} {
        error "fundamental bin must lie in 1..[expr {$length / 2 - 1}], got \"$fundamental\""
    }
    if {[gcd $fundamental $length] != 1} {
        error "fundamental bin $fundamental shares a factor with the record length $length, so harmonics fold onto each other"
    }
    set count [llength $samples]
    if {$count != $length} {
        error "record holds $count samples, expected exactly $length"
    }
    number::check_all sample $samples
}

proc dft::gcd {a b} {
    while {$b != 0} {
        lassign [list $b [expr {$a % $b}]] a b
    }
    return $a
}

proc dft::is_power_of_two {n} {
    expr {$n > 0 && ($n & ($n - 1)) == 0}
}

# iterative radix-2, decimation in time
proc dft::fft {samples} {
    set n [llength $samples]
    set bits 0
    while {(1 << $bits) < $n} {incr bits}

    set re [lrepeat $n 0.0]
    set im [lrepeat $n 0.0]
    for {set i 0} {$i < $n} {incr i} {
        set reversed 0
        for {set b 0} {$b < $bits} {incr b} {
            if {$i & (1 << $b)} {
                set reversed [expr {$reversed | (1 << ($bits - 1 - $b))}]
            }
        }
        lset re $reversed [expr {double([lindex $samples $i])}]
    }

    set pi [expr {acos(-1.0)}]
    for {set size 2} {$size <= $n} {set size [expr {$size * 2}]} {
        set half [expr {$size / 2}]
        set step [expr {-2.0 * $pi / $size}]
        for {set k 0} {$k < $half} {incr k} {
            set wr [expr {cos($step * $k)}]
            set wi [expr {sin($step * $k)}]
            for {set start $k} {$start < $n} {incr start $size} {
                set other [expr {$start + $half}]
                set xr [lindex $re $other]
                set xi [lindex $im $other]
                set tr [expr {$wr * $xr - $wi * $xi}]
                set ti [expr {$wr * $xi + $wi * $xr}]
                set ur [lindex $re $start]
                set ui [lindex $im $start]
                lset re $start [expr {$ur + $tr}]
                lset im $start [expr {$ui + $ti}]
                lset re $other [expr {$ur - $tr}]
                lset im $other [expr {$ui - $ti}]
            }
        }
    }
    list $re $im
}

proc dft::direct {samples} {
    set n [llength $samples]
    set pi [expr {acos(-1.0)}]
    set re {}
    set im {}
    for {set k 0} {$k < $n} {incr k} {
        set sr 0.0
        set si 0.0
        set i 0
        foreach value $samples {
            set phase [expr {-2.0 * $pi * (($k * $i) % $n) / $n}]
            set sr [expr {$sr + $value * cos($phase)}]
            set si [expr {$si + $value * sin($phase)}]
            incr i
        }
        lappend re $sr
        lappend im $si
    }
    list $re $im
}

# one-sided power in bins 0..N/2, in squared input units
proc dft::spectrum {samples} {
    set n [llength $samples]
    if {[is_power_of_two $n]} {
        lassign [fft $samples] re im
    } else {
        lassign [direct $samples] re im
    }
    set power {}
    set half [expr {$n / 2}]
    for {set k 0} {$k <= $half} {incr k} {
        set magnitude [expr {([lindex $re $k] ** 2 + [lindex $im $k] ** 2) / double($n) ** 2}]
        if {$k > 0 && 2 * $k != $n} {
            set magnitude [expr {2.0 * $magnitude}]
        }
        lappend power $magnitude
    }
    return $power
}

proc dft::fold {bin length} {
    set bin [expr {$bin % $length}]
    if {2 * $bin > $length} {
        set bin [expr {$length - $bin}]
    }
    return $bin
}

proc dft::analyze {samples length fundamental} {
    check_record $samples $length $fundamental
    set power [spectrum $samples]
    set half [expr {$length / 2}]

    set signal [lindex $power $fundamental]
    if {$signal <= 0.0} {
        error "no power in the fundamental bin $fundamental"
    }

    # worst spur and total of noise and distortion
    set spur_bin -1
    set spur 0.0
    set rest 0.0
    for {set k 1} {$k <= $half} {incr k} {
        if {$k == $fundamental} continue
        set value [lindex $power $k]
        set rest [expr {$rest + $value}]
        if {$value > $spur} {
            set spur $value
            set spur_bin $k
        }
    }
    if {$spur <= 0.0} {
        error "every bin but DC and the fundamental is exactly zero, so SFDR is unbounded"
    }

    # harmonics 2 to 9, each folded bin counted once
    set harmonics {}
    set distortion 0.0
    for {set order 2} {$order <= 9} {incr order} {
        set bin [fold [expr {$order * $fundamental}] $length]
        if {$bin == 0 || $bin == $fundamental || $bin in $harmonics} continue
        lappend harmonics $bin
        set distortion [expr {$distortion + [lindex $power $bin]}]
    }
    if {$distortion <= 0.0} {
        error "harmonic bins hold exactly zero power, so THD is unbounded"
    }

    dict create \
        sfdr_dbc [expr {10.0 * log10($signal / $spur)}] \
        sndr_db [expr {10.0 * log10($signal / $rest)}] \
        thd_db [expr {10.0 * log10($signal / $distortion)}] \
        fundamental_bin $fundamental \
        spur_bin $spur_bin \
        harmonic_bins $harmonics
}

# bins 1..N/2 in dB against the fundamental; an empty bin reads as -400 dB
proc dft::relative {samples length fundamental} {
    check_record $samples $length $fundamental
    set power [spectrum $samples]
    set signal [lindex $power $fundamental]
    if {$signal <= 0.0} {
        error "no power in the fundamental bin $fundamental"
    }
    set levels {}
    for {set k 1} {$k <= $length / 2} {incr k} {
        set value [lindex $power $k]
        lappend levels [expr {$value > 0.0 ? 10.0 * log10($value / $signal) : -400.0}]
    }
    return $levels
}

# one number a line; blank lines and lines starting with # are skipped
proc dft::read_record {path} {
    if {![file readable $path]} {
        error "cannot read record file $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set samples {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {![number::is_decimal $line]} {
            error "$path:$number: not a single finite number: \"$line\""
        }
        lappend samples $line
    }
    if {[llength $samples] == 0} {
        error "$path holds no samples"
    }
    return $samples
}
