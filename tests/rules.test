package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root layout rules.py]

# the Python is $PYTHON_EXE when set, else python3
set python python3
if {[info exists env(PYTHON_EXE)] && $env(PYTHON_EXE) ne ""} {
    set python $env(PYTHON_EXE)
}

# layouts are made afresh for every run and removed at the end
set folder [file join $root build unit rules.[pid]]
file delete -force $folder
file mkdir $folder
set generator [file join $root tests cases make_rule_layouts.py]
set generated [catch {exec $python $generator $folder 2>@1} generator_output]

# exit code and printed figures of one run, figure values without their notes
proc measure {name args} {
    set command [list $::python $::script [file join $::folder $name.gds] {*}$args]
    set code 0
    if {[catch {exec {*}$command 2>@1} output options]} {
        set code -1
        set error [dict get $options -errorcode]
        if {[lindex $error 0] eq "CHILDSTATUS"} {
            set code [lindex $error 2]
        }
        regsub {\n?child process exited abnormally$} $output {} output
    }
    set result [dict create code $code last [lindex [split [string trim $output] \n] end]]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)} $line -> key value]} {
            dict set result $key $value
        }
    }
    return $result
}

proc figures {name keys args} {
    set result [measure $name {*}$args]
    set values [list [dict get $result code]]
    foreach key $keys {
        if {[dict exists $result $key]} {
            lappend values [dict get $result $key]
        } else {
            lappend values missing
        }
    }
    lappend values [dict get $result last]
    return $values
}

proc near {value expected tolerance} {
    expr {[string is double -strict $value] && abs($value - $expected) <= $tolerance}
}

# tools

test rules-0.1 {the Python has the klayout module} -body {
    exec $python -c "import klayout.db; print('found')"
} -result found

test rules-0.2 {the test layouts are written} -body {
    if {$generated} {
        return $generator_output
    }
    llength [glob -nocomplain -directory $folder *.gds]
} -result 40

# LU.b

test rules-1.1 {N+ area 19.9 um from its tie passes} -body {
    figures lu_inside {lu_b_max_distance_um lu_b_violations}
} -result {0 19.900 0 {rules: pass}}

test rules-1.2 {N+ area 20.1 um from its tie fails} -body {
    figures lu_outside {lu_b_max_distance_um lu_b_violations}
} -result {1 20.100 1 {rules: 1 violations}}

test rules-1.3 {distance to a corner is Euclidean, 19.9 um} -body {
    figures lu_diagonal_inside {lu_b_max_distance_um lu_b_violations}
} -result {0 19.900 0 {rules: pass}}

test rules-1.4 {distance to a corner is Euclidean, 20.1 um} -body {
    figures lu_diagonal_outside {lu_b_max_distance_um lu_b_violations}
} -result {1 20.100 1 {rules: 1 violations}}

test rules-1.5 {farthest point inside an area between two ties, 19.9 um} -body {
    figures lu_middle_inside {lu_b_max_distance_um lu_b_violations}
} -result {0 19.900 0 {rules: pass}}

test rules-1.6 {farthest point inside an area between two ties, 20.1 um} -body {
    figures lu_middle_outside {lu_b_max_distance_um lu_b_violations}
} -result {1 20.100 1 {rules: 1 violations}}

# the figure may read up to 1 nm short of the exact distance
test rules-1.7 {worst of 25 and 30 um, nearer area first} -body {
    lassign [figures lu_order_near_first {lu_b_max_distance_um lu_b_violations}] code distance count
    list $code [near $distance 30.0 0.002] $count
} -result {1 1 2}

test rules-1.8 {worst of 25 and 30 um, farther area first} -body {
    lassign [figures lu_order_far_first {lu_b_max_distance_um lu_b_violations}] code distance count
    list $code [near $distance 30.0 0.002] $count
} -result {1 1 2}

test rules-1.9 {uncontacted P+ and P+ in a well are no ties, N+ in a well is not measured} -body {
    figures lu_not_ties {lu_b_max_distance_um lu_b_violations}
} -result {1 25.000 1 {rules: 1 violations}}

test rules-1.10 {no N+ area outside a well passes and says so} -body {
    figures lu_no_nplus {lu_b_max_distance_um lu_b_violations}
} -result {0 none 0 {rules: pass}}

test rules-1.11 {N+ areas with no tie at all fail} -body {
    figures lu_no_tie {lu_b_max_distance_um lu_b_violations}
} -result {1 inf 2 {rules: 2 violations}}

# Metal1, wider than 0.3 um, run above 1 um

test rules-2.1 {Metal1 at 0.23 um beside a wide line passes} -body {
    figures m1_inside {m1_wide_min_space_um m1_wide_violations}
} -result {0 0.230 0 {rules: pass}}

test rules-2.2 {Metal1 at 0.21 um beside a wide line fails} -body {
    figures m1_outside {m1_wide_min_space_um m1_wide_violations}
} -result {1 0.210 1 {rules: 1 violations}}

test rules-2.3 {a line exactly 0.3 um wide is not wide} -body {
    figures m1_width_at {m1_wide_min_space_um m1_wide_violations}
} -result {0 none 0 {rules: pass}}

test rules-2.4 {a line 0.31 um wide is, with the narrow line written first} -body {
    figures m1_width_over {m1_wide_min_space_um m1_wide_violations}
} -result {1 0.210 1 {rules: 1 violations}}

test rules-2.5 {narrow line written before the wide one} -body {
    figures m1_narrow_first {m1_wide_min_space_um m1_wide_violations}
} -result {1 0.210 1 {rules: 1 violations}}

test rules-2.6 {run of 0.99 um is not checked} -body {
    figures m1_run_under {m1_wide_min_space_um m1_wide_violations}
} -result {0 none 0 {rules: pass}}

test rules-2.7 {run of 1.01 um is} -body {
    figures m1_run_over {m1_wide_min_space_um m1_wide_violations}
} -result {1 0.210 1 {rules: 1 violations}}

test rules-2.8 {run of exactly 1 um is not checked} -body {
    figures m1_run_at {m1_wide_min_space_um m1_wide_violations}
} -result {0 none 0 {rules: pass}}

test rules-2.9 {space of exactly 0.22 um passes} -body {
    figures m1_at_limit {m1_wide_min_space_um m1_wide_violations}
} -result {0 0.220 0 {rules: pass}}

test rules-2.10 {two wide lines too close count once} -body {
    figures m1_both_wide {m1_wide_min_space_um m1_wide_violations}
} -result {1 0.210 1 {rules: 1 violations}}

test rules-2.11 {stubs on the side of a wide line do not hide its run} -body {
    figures m1_side_stubs {m1_wide_min_space_um m1_wide_violations}
} -result {1 0.210 1 {rules: 1 violations}}

# Metal2 to Metal5, wider than 0.39 um

test rules-3.1 {Metal3 at 0.25 um beside a wide line passes} -body {
    figures m3_inside {m3_wide_min_space_um m3_wide_violations m1_wide_min_space_um}
} -result {0 0.250 0 none {rules: pass}}

test rules-3.2 {Metal3 at 0.23 um beside a wide line fails} -body {
    figures m3_outside {m3_wide_min_space_um m3_wide_violations}
} -result {1 0.230 1 {rules: 1 violations}}

# width and run above 10 um

test rules-4.1 {Metal2 at 0.61 um beside a 10.5 um line passes} -body {
    figures m2_wide10_inside {m2_wide10_min_space_um m2_wide10_violations m2_wide_violations}
} -result {0 0.610 0 0 {rules: pass}}

test rules-4.2 {Metal2 at 0.59 um beside a 10.5 um line fails} -body {
    figures m2_wide10_outside {m2_wide10_min_space_um m2_wide10_violations m2_wide_violations}
} -result {1 0.590 1 0 {rules: 1 violations}}

test rules-4.3 {run of 9.99 um beside a 10.5 um line is held to 0.22 um only} -body {
    figures m1_run10_under {m1_wide10_min_space_um m1_wide10_violations m1_wide_min_space_um}
} -result {0 none 0 0.590 {rules: pass}}

test rules-4.4 {run of 10.01 um is held to 0.6 um} -body {
    figures m1_run10_over {m1_wide10_min_space_um m1_wide10_violations}
} -result {1 0.590 1 {rules: 1 violations}}

# TopMetal2, wider than 5 um, run above 50 um

test rules-5.1 {TopMetal2 at 5.01 um passes} -body {
    figures tm2_inside {tm2_wide_min_space_um tm2_wide_violations}
} -result {0 5.010 0 {rules: pass}}

test rules-5.2 {TopMetal2 at 4.99 um fails} -body {
    figures tm2_outside {tm2_wide_min_space_um tm2_wide_violations}
} -result {1 4.990 1 {rules: 1 violations}}

test rules-5.3 {run of 49.99 um is not checked} -body {
    figures tm2_run_under {tm2_wide_min_space_um tm2_wide_violations}
} -result {0 none 0 {rules: pass}}

test rules-5.4 {run of 50.01 um is} -body {
    figures tm2_run_over {tm2_wide_min_space_um tm2_wide_violations}
} -result {1 4.990 1 {rules: 1 violations}}

# worst of two and every layer

test rules-6.1 {0.19 and 0.21 um, nearer line first} -body {
    figures wide_order_near_first {m1_wide_min_space_um m1_wide_violations}
} -result {1 0.190 2 {rules: 2 violations}}

test rules-6.2 {0.19 and 0.21 um, farther line first} -body {
    figures wide_order_far_first {m1_wide_min_space_um m1_wide_violations}
} -result {1 0.190 2 {rules: 2 violations}}

test rules-6.3 {every layer is read from its own GDS number} -body {
    set keys {}
    foreach level {1 2 3 4 5} {
        lappend keys m${level}_wide_min_space_um m${level}_wide10_min_space_um
    }
    figures every_layer [linsert $keys end tm2_wide_min_space_um]
} -result {1 0.160 0.510 0.170 0.520 0.180 0.530 0.190 0.540 0.200 0.550 4.500 {rules: 11 violations}}

# top cells

test rules-7.1 {the named top cell is measured} -body {
    list [figures two_tops {m1_wide_min_space_um} top] [figures two_tops {m1_wide_min_space_um} dirty]
} -result {{0 0.230 {rules: pass}} {1 0.210 {rules: 1 violations}}}

test rules-7.2 {two top cells and none named fails} -body {
    set result [measure two_tops]
    list [dict get $result code] [string match "*top cells are: dirty top" [dict get $result last]]
} -result {2 1}

test rules-7.3 {a missing top cell fails} -body {
    dict get [measure m1_inside nocell] code
} -result 2

# layouts that cannot be measured

test rules-8.1 {a missing layout fails} -body {
    set result [measure no_such_layout]
    list [dict get $result code] [string match "rules: no layout *" [dict get $result last]]
} -result {2 1}

test rules-8.2 {a garbled layout fails} -body {
    set result [measure garbled]
    list [dict get $result code] [string match "rules: cannot read *" [dict get $result last]]
} -result {2 1}

test rules-8.3 {a layout cut short fails} -body {
    dict get [measure truncated] code
} -result 2

test rules-8.4 {a text file fails} -body {
    dict get [measure text] code
} -result 2

test rules-8.5 {a layout with no Activ fails} -body {
    dict get [measure metal_only] last
} -result {rules: the layout has no Activ}

file delete -force $folder
cleanupTests
