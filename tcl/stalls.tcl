source [file join [file dirname [file normalize [info script]]] number.tcl]

namespace eval stalls {
    namespace export read_run tally statistics largest_move disable_points

    # ngspice lines that mark a run that stopped
    variable markers {
        {timestep too small} {timestep too small}
        aborted {simulation\(s\) aborted}
    }
}

# status of one run from its ngspice log: ran with the figure's value, or
# stopped with the reason; the figure is read from source when a post script
# prints it; a figure that is there but no number is an error, not a stall
proc stalls::read_run {log figure {source ""}} {
    variable markers
    if {![file readable $log]} {
        return [dict create status stopped reason "no log"]
    }
    set text [read_file $log]
    if {$source eq ""} {
        set source $log
        set printed $text
    } elseif {[file readable $source]} {
        set printed [read_file $source]
    } else {
        set printed ""
    }

    set values {}
    foreach line [split $printed \n] {
        if {[regexp "^\\s*$figure\\s*=(.*)\$" $line -> value]} {
            lappend values [string trim $value]
        }
    }
    if {[llength $values] > 1} {
        error "$source: $figure is printed [llength $values] times"
    }

    foreach {reason pattern} $markers {
        if {[regexp -nocase -line -- "^.*$pattern.*\$" $text line]} {
            set result [dict create status stopped reason $reason]
            if {[regexp {time\s*=\s*([-+0-9.eE]+)} $line -> time]} {
                dict set result at $time
            }
            return $result
        }
    }

    # every bench deck ends in quit, which prints this line; a crash does not
    if {![regexp -line {^ngspice-\S+ done\s*$} $text]} {
        return [dict create status stopped reason "no end of run"]
    }
    if {[llength $values] == 0} {
        return [dict create status stopped reason "no figure"]
    }
    set value [lindex $values 0]
    if {[regexp {(?i)^[-+]?nan$} $value]} {
        return [dict create status stopped reason NaN]
    }
    if {[regexp {(?i)^[-+]?inf(inity)?$} $value]} {
        return [dict create status stopped reason infinite]
    }
    if {![number::is_decimal $value]} {
        error "$source: $figure reads \"$value\", which is not a number"
    }
    return [dict create status ran value $value]
}

proc stalls::read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# runs is a dict of name -> read_run result
proc stalls::tally {runs} {
    set ran 0
    set stopped {}
    dict for {name result} $runs {
        switch -- [dict get $result status] {
            ran {
                incr ran
            }
            stopped {
                lappend stopped $name [dict get $result reason]
            }
            default {
                error "run $name has status [dict get $result status]"
            }
        }
    }
    return [dict create runs [dict size $runs] ran $ran stopped $stopped]
}

# mean, sample standard deviation and mean plus three of them
proc stalls::statistics {values} {
    if {[llength $values] < 2} {
        error "statistics need two values or more, got [llength $values]"
    }
    set sum 0.0
    foreach value $values {
        if {![number::is_decimal $value]} {
            error "\"$value\" is not a number"
        }
        set sum [expr {$sum + $value}]
    }
    set count [llength $values]
    set mean [expr {$sum / $count}]
    set squares 0.0
    foreach value $values {
        set squares [expr {$squares + ($value - $mean)**2}]
    }
    set sigma [expr {sqrt($squares / ($count - 1))}]
    return [dict create count $count mean $mean sigma $sigma upper [expr {$mean + 3*$sigma}]]
}

# largest |after - before| over the names that both dicts hold
proc stalls::largest_move {before after} {
    set worst {}
    set move -1
    dict for {name value} $before {
        if {![dict exists $after $name]} {
            continue
        }
        set difference [expr {[dict get $after $name] - $value}]
        if {abs($difference) > $move} {
            set move [expr {abs($difference)}]
            set worst [list $name $difference]
        }
    }
    if {$move < 0} {
        error "no name is in both sets"
    }
    return $worst
}

# lines of a netlist, and the first and last line of its edge_points subcircuit
proc stalls::edge_points_lines {text} {
    set lines [split $text \n]
    set first [lsearch -regexp $lines {(?i)^\s*\.subckt\s+edge_points(\s|$)}]
    if {$first < 0} {
        error "no edge_points subcircuit"
    }
    set last [lsearch -start $first -regexp $lines {(?i)^\s*\.ends}]
    if {$last < 0} {
        error "the edge_points subcircuit has no .ends"
    }
    list $lines $first $last
}

# the edge_points subcircuit with its pwl source made a constant, so that
# every instance adds no time point
proc stalls::disable_points {text} {
    lassign [edge_points_lines $text] lines first last
    set body [join [lrange $lines $first $last] \n]
    set count [regsub -all -nocase {\mpwl\s*\([^)]*\)} $body 0 body]
    if {$count != 1} {
        error "edge_points holds $count pwl sources, expected one"
    }
    join [lreplace $lines $first $last $body] \n
}

# the edge_points pwl with every interval up to its last fixed time split into
# factor equal ones; the pwl must hold only zeros, at times in s, ns or us
proc stalls::denser_points {text factor} {
    if {![string is integer -strict $factor] || $factor < 1} {
        error "factor $factor is not a whole number of 1 or more"
    }
    lassign [edge_points_lines $text] lines first last
    set body [join [lrange $lines $first $last] \n]
    if {[regexp -all -nocase {\mpwl\s*\(} $body] != 1} {
        error "edge_points must hold exactly one pwl source"
    }
    regexp -nocase -indices {\mpwl\s*\(([^)]*)\)} $body -> range
    set tokens [regexp -all -inline {\S+} [string map {"\n+" " "} [string range $body {*}$range]]]

    set times {}
    set rest {}
    foreach {time value} $tokens {
        if {[string match "*=*" $time]} {
            lappend rest $time
            if {$value ne ""} {
                lappend rest $value
            }
            continue
        }
        if {[llength $rest] > 0 || [string index $time 0] eq "\{"} {
            lappend rest $time $value
            continue
        }
        if {$value ne "0"} {
            error "edge_points pwl holds the value \"$value\" at $time, not 0"
        }
        if {![regexp {^([0-9.]+(?:[eE][-+]?[0-9]+)?)([nu]?)$} $time -> number unit]} {
            error "edge_points pwl time \"$time\" is not in s, ns or us"
        }
        lappend times [expr {$number * [dict get {"" 1 n 1e-9 u 1e-6} $unit]}]
    }
    if {[llength $times] < 2} {
        error "edge_points pwl holds fewer than two fixed times"
    }

    set points [list [format %.6g [lindex $times 0]] 0]
    foreach start [lrange $times 0 end-1] stop [lrange $times 1 end] {
        if {$stop <= $start} {
            error "edge_points pwl times do not rise at [format %.6g $stop] s"
        }
        for {set k 1} {$k <= $factor} {incr k} {
            lappend points [format %.6g [expr {$start + ($stop - $start)*$k/$factor}]] 0
        }
    }
    set pwl "pwl([join [concat $points $rest] { }])"
    regexp -nocase -indices {\mpwl\s*\([^)]*\)} $body whole
    set body [string replace $body {*}$whole $pwl]
    join [lreplace $lines $first $last $body] \n
}
