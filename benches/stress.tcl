set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl stress.tcl]

set bench stress
source [file join $root benches environment.tcl]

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
set clock [file join $root benches clock.spice]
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
puts "corner $corner, vdd $vdd V: [llength $devices] devices ($transistors transistors), [llength $nodes] nodes"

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

# input extremes swapped in the middle of every hold, so every track starts a full scale away
set swap_p "pulse(1.0 0.2 3.1u 2n 2n 3.998u 8u)"
set swap_n "pulse(0.2 1.0 3.1u 2n 2n 3.998u 8u)"

# case: supply, enable, its edges, inputs, initial conditions, guesses, stop time, tran option
# every case runs the 250 kS/s clock of benches/clock.spice
# power-up starts from zero with uic, where every source is at zero, so the start
# is complete. Every other case must converge at its operating point, with the
# phases as guesses and the hold nodes, which float in dc, set to the opposite
# extreme; left free, they sink the operating point at ff, 1.32 V and -20 C.
set phases [list v(trk)=0 "v(bot)={vdd}"]
set held [list v(outp)=0.2 v(outn)=1.0]
set cases [dict create]
dict set cases powerup [dict create \
    supply "pwl(0 0 1u {vdd})" enable "{vdd}" edges {} \
    inp $swap_p inn $swap_n ic {} nodeset {} stop 13u start uic]
set ic {}
foreach node [concat $discharged $plates] {
    lappend ic "v($node)=0"
}
lappend ic {*}$held
dict set cases startup [dict create \
    supply "{vdd}" enable "{vdd}" edges {} \
    inp 1.0 inn 0.2 ic $ic nodeset $phases stop 10u start {}]
dict set cases steps [dict create \
    supply "{vdd}" enable "{vdd}" edges {} \
    inp $swap_p inn $swap_n ic $held nodeset $phases stop 17u start {}]

# en falls 1 ns before and after a falling clk edge, rises 1 ns after and before a rising one
set enable "pwl(0 {vdd}"
set level "{vdd}"
set edges {}
foreach {time next} [list 2.099e-6 0 4.101e-6 "{vdd}" 6.101e-6 0 8.099e-6 "{vdd}"] {
    append enable [format " %.4e %s %.4e %s" $time $level [expr {$time + 2e-9}] $next]
    set level $next
    lappend edges $time
}
append enable ")"
dict set cases enable [dict create \
    supply "{vdd}" enable $enable edges $edges \
    inp $swap_p inn $swap_n ic $held nodeset $phases stop 13u start {}]

proc write_deck {path name setup nodes} {
    global header cells top wires load harness clock
    set channel [open $path w]
    puts $channel "thrumboot stress: $name"
    puts $channel ".include $header"
    puts $channel ".include $cells"
    puts $channel ".include $top"
    puts $channel ".include $wires"
    puts $channel ".include $load"
    puts $channel ""
    puts $channel "vdd vdd 0 [dict get $setup supply]"
    puts $channel ".include $clock"
    puts $channel "ven ens 0 [dict get $setup enable]"
    set index 0
    foreach time [dict get $setup edges] {
        incr index
        puts $channel [format "xen_points%d edge_points delay=%.4e period=1" $index $time]
    }
    puts $channel "vinp inps 0 [dict get $setup inp]"
    puts $channel "vinn inns 0 [dict get $setup inn]"
    puts $channel ".include $harness"
    foreach condition [dict get $setup ic] {
        puts $channel ".ic $condition"
    }
    foreach guess [dict get $setup nodeset] {
        puts $channel ".nodeset $guess"
    }
    puts $channel ""

    set saved {}
    foreach node $nodes {
        lappend saved "v($node)"
    }
    puts $channel ".control"
    puts $channel "save $saved"
    puts $channel [string trim "tran 20n [dict get $setup stop] [dict get $setup start]"]
    puts $channel "set wr_singlescale"
    puts $channel "set wr_vecnames"
    puts $channel "option numdgt=7"
    puts $channel "wrdata $name.txt $saved"
    puts $channel "quit 0"
    puts $channel ".endc"
    puts $channel ".end"
    close $channel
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
    write_deck $deck $name $setup $nodes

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
