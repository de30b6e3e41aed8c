set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl stress.tcl]

# clock rate from the command line, 250 kS/s unless given
set rate [expr {$argc > 0 ? [lindex $argv 0] : "250k"}]
set bench [expr {$rate eq "250k" ? "stress" : "stress_$rate"}]
source [file join $root benches environment.tcl]
if {$argc > 1} {
    fail "one argument expected, the clock rate, got \"$argv\""
}
if {[catch {set timing [stress::timing $rate]} message]} {
    fail $message
}

set corner [setting SIGNOFF_CORNER]
set top [file join $root benches toplevel.spice]
set wires [file join $root benches wires.spice]
set load [file join $root benches comparator.spice]
set harness [file join $root benches harness.spice]
set schematic [lsort [glob -nocomplain -directory [file join $root ip] *.spice]]
if {[llength $schematic] == 0} {
    fail "no schematic in [file join $root ip]"
}
if {![string is double -strict $vdd] || $vdd <= 0} {
    fail "SIGNOFF_VDD is not a supply voltage: \"$vdd\""
}
set clock [file join $root benches [dict get $timing clock]]
foreach path [list $header $cells $top $wires $load $harness $clock {*}$schematic [file join $kit libs.tech ngspice .spiceinit]] {
    if {![file readable $path]} {
        fail "cannot read $path"
    }
}

# devices under xclk and xcore
if {[catch {
    set netlist [stress::read_netlists [list $cells $top]]
    set devices [stress::instances $netlist {xclk xcore}]
} message]} {
    fail $message
}
set nodes [stress::nodes $devices]
set transistors 0
foreach device $devices {
    if {[dict get $device class] eq "mos"} {
        incr transistors
    }
}
puts "corner $corner, vdd $vdd V, clock [file tail $clock]: [llength $devices] devices ($transistors transistors), [llength $nodes] nodes"

# every device of the schematic, counted by finger, so that an extracted block
# that lost one fails here rather than scanning short
if {[catch {
    set short [stress::shortfall $devices [stress::read_netlists $schematic] thrumboot]
} message]} {
    fail $message
}
if {[llength $short] > 0} {
    fail "the simulated netlist lacks devices of the schematic: [join $short {, }]"
}
foreach block {xclk xcore} {
    puts "$block devices by finger: [stress::census $devices $block]"
}

# nodes named as in the schematic, found in either form
if {[catch {
    set discharged {}
    foreach side {xswp xswn} {
        foreach node {boot_top boot_bot gate} {
            lappend discharged [stress::net_name $nodes xcore.$side.$node]
        }
    }
    set plates [list [stress::net_name $nodes xcore.botp] [stress::net_name $nodes xcore.botn]]
} message]} {
    fail $message
}

if {[catch {set cases [stress::cases $rate [concat $discharged $plates]]} message]} {
    fail $message
}

proc seconds {value} {
    if {![regexp {^([0-9.]+)u$} $value -> number]} {
        error "stop time $value is not in microseconds"
    }
    expr {$number * 1e-6}
}

enter_run_folder

set results [dict create]
dict for {name setup} $cases {
    set deck [file join $directory $name.sp]
    set log [file join $directory $name.log]
    set data [file join $directory $name.txt]
    file delete -force $data
    set channel [open $deck w]
    puts -nonewline $channel [stress::deck $bench $name $setup $nodes \
        [dict create header $header cells $cells top $top wires $wires load $load clock $clock harness $harness]]
    close $channel

    set start [clock milliseconds]
    set status [catch {exec -ignorestderr ngspice -b -o $log $deck >@ stdout 2>@ stderr} message]
    set elapsed [expr {([clock milliseconds] - $start) / 1000.0}]
    if {$status} {
        fail "$name: ngspice failed ($message), see $log"
    }
    check_log $name $log

    if {[catch {
        set table [stress::read_table $data]
        set result [stress::scan $devices $table $vdd]
    } message]} {
        fail "$name: $message"
    }

    # a run that stopped early leaves a short table
    set last [lindex [dict get $table time] end]
    set stop [seconds [dict get $setup stop]]
    if {$last < 0.999 * $stop} {
        fail "$name: waveforms end at $last s, expected $stop s"
    }

    dict set results $name $result
    puts [format "%-8s %6.1f s  worst %s %s = %.3f V at %.4g s, excess %.1f mV" \
        $name $elapsed [dict get $result device] [dict get $result pair] \
        [dict get $result volts] [dict get $result time] [dict get $result excess_mv]]
}

set worst [stress::worst_case $results]
set result [dict get $results $worst]
puts "worst case $worst, worst devices (every device over vdd, at least five):"
set listed 0
foreach entry [dict get $result devices] {
    lassign $entry name pair volts at
    if {$listed >= 5 && $volts <= $vdd} {
        break
    }
    puts [format "  %-32s %-10s %.3f V at %.4g s" $name $pair $volts $at]
    incr listed
}
puts [format "excess_mv = %.1f" [dict get $result excess_mv]]
