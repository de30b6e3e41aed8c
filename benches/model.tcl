set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl fit.tcl]
source [file join $root tcl dft.tcl]
source [file join $root tcl stress.tcl]

set bench model
source [file join $root benches environment.tcl]

set corner [setting SIGNOFF_CORNER]
set temp [setting SIGNOFF_TEMP]
set top [file join $root benches toplevel.spice]
set wires [file join $root benches wires.spice]
set load [file join $root benches comparator.spice]
set harness [file join $root benches harness.spice]
set stimulus [file join $root benches stimulus.spice]
set stimulus_1m [file join $root benches stimulus_1m.spice]
set sources [list [file join $root model thrumboot.sv] [file join $root model record.sv]]
set replay_sources [list [file join $root model thrumboot.sv] [file join $root model replay.sv]]
if {![string is double -strict $vdd] || $vdd <= 0} {
    fail "SIGNOFF_VDD is not a supply voltage: \"$vdd\""
}
if {![string is double -strict $temp] || $temp <= -273.15} {
    fail "SIGNOFF_TEMP is not a temperature: \"$temp\""
}
foreach path [list $header $cells $top $wires $load $harness $stimulus $stimulus_1m [file join $root benches edges.spice] \
        {*}$sources {*}$replay_sources [file join $kit libs.tech ngspice .spiceinit]] {
    if {![file readable $path]} {
        fail "cannot read $path"
    }
}

# bench clock from benches/stimulus.spice: clk mid-swing rising at 101 ns and
# falling at 2.101 us, every 4 us; en from 21 ns
set period 4e-6
set clock_fall 2.101e-6
set strobe 3.1e-6
set hold_start 2.13e-6
set warmup 3
set center 0.6
set source_ohms 500.0
set fs 250e3
set amplitude 0.4
set order 4
set pedestal_order 11

# per-side deviations from the centre: nine levels from 0.2 to 1.0 V
set deviations {0.4 0.3 0.2 0.1}

# steps in the middle of track, differential
# the source repeats its value every 0.1 ns for 30 ns after each step: every
# pwl point is a breakpoint, which holds the time step near 0.01 ns where the
# hold node settles, and a coarse step there overshoots
set step 0.004
set step_time 1.1e-6
set step_edge 0.5e-9
set step_fit {1e-9 30e-9}
set step_grid 0.1e-9

# each level is set here in the hold before its track, after the strobe
set change_time 3.2e-6
set edge 2e-9

# droop: held values and inputs a side, input moved once the lower plates are back at ground
# every held value is first kept for settle clocks, because the drain of the
# comparator fixture's cut-off input device recovers over tens of microseconds
# after the held difference changes and, through its gate-drain capacitance,
# moves the hold node by up to 14 uV/us, which no leakage table can carry
set droop_held {1.0 0.8 0.6 0.4 0.2}
set droop_settle 8
set droop_input {0.2 0.6 1.0}
set droop_move 2.15e-6
set droop_window {2.3e-6 4.05e-6}

# recovery run: per clock an optional step in track to an excursion and a step
# to the level that is held, at times after the track start, as a sine near
# half the sample rate turns the fixture's input devices off and on in track;
# held runs of one level show the recovery over the holds that follow
set track_start 0.1e-6
set excursions {
    {-0.8 -0.4 0.6e-6 1.5e-6} {0.8 0.5 0.5e-6 1.7e-6} {-0.8 -0.2 0.9e-6 1.8e-6} {0.7 0.6 0.4e-6 1.2e-6}
    {-0.6 -0.6 0.3e-6 1.9e-6} {0.8 0.3 1.0e-6 1.6e-6} {-0.8 -0.7 0.2e-6 1.4e-6} {0.6 0.1 0.7e-6 1.85e-6}
    {-0.8 -0.3 0.5e-6 1.75e-6} {0.8 0.8 0.4e-6 1.9e-6} {-0.4 -0.15 0.8e-6 1.6e-6} {0.8 0.4 0.3e-6 1.5e-6}
    {-0.8 -0.55 1.2e-6 1.9e-6} {0.5 0.2 0.6e-6 1.8e-6} {-0.8 -0.8 0.2e-6 1.0e-6} {0.8 0.7 0.6e-6 1.7e-6}
}
set held_before {{0.8 4} {-0.8 5} {0.8 3} {-0.4 5} {0.4 3} {-0.2 4} {0.2 3} {-0.1 3}}
set held_after {{-0.8 4} {0.3 3} {-0.3 4} {0.0 3}}
set held_step 1.0e-6
set recovery_grid 20e-9
set recovery_windows {{2.13e-6 3.1e-6} {3.1e-6 4.05e-6}}

# records: 128 strobed samples at 61/128 fs on transistors and model, a slow
# one at 1/128 fs to tell static spurs from dynamic ones, 4096 points of model
set points 128
set fast_bin 61
set slow_bin 1
set long_points 4096
set long_bin 1951
set seed 1

# 1 MS/s record from benches/stimulus_1m.spice: clk mid-swing rising at 101 ns
# and falling at 351 ns, every 1 us; strobed in mid-hold and just after the
# hold edge, as at 250 kS/s
set period_1m 1e-6
set track_1m 250e-9
set strobe_1m 0.725e-6
set hold_start_1m 0.38e-6
set transistors_1m [expr {$corner eq "tt"}]

# rate change, at tt: the recovery run's first step, from the first held level
# to the second, then clocks at 1 MS/s from the end of that clock's hold;
# windows in the 1 MS/s holds sit as far from the edges as at 250 kS/s
set rate_fast_clocks 16
set rate_window {0.39e-6 1.05e-6}

proc fmt {value} {
    format %.9g $value
}

proc clock_edge {k} {
    global clock_fall period
    expr {$clock_fall + $k * $period}
}

proc pwl {points} {
    set text "pwl("
    set count 0
    foreach {time value} $points {
        if {$count > 0 && $count % 4 == 0} {
            append text "\n+ "
        }
        append text "[fmt $time] [fmt $value] "
        incr count
    }
    return "[string trim $text])"
}

# levels a side: p at centre + deviation, n at centre - deviation, one per clock
# from clock k0, each set at change_time of the clock before
proc staircase {deviations k0} {
    global center period change_time edge
    set first [lindex $deviations 0]
    set p [list 0 [expr {$center + $first}]]
    set n [list 0 [expr {$center - $first}]]
    set k $k0
    set previous $first
    foreach deviation $deviations {
        set change [expr {$change_time + ($k - 1) * $period}]
        if {$deviation != $previous} {
            lappend p $change [expr {$center + $previous}] [expr {$change + $edge}] [expr {$center + $deviation}]
            lappend n $change [expr {$center - $previous}] [expr {$change + $edge}] [expr {$center - $deviation}]
        }
        set previous $deviation
        incr k
    }
    list $p $n
}

proc write_deck {name inp inn saves stop {supply ""}} {
    global header cells top wires load harness stimulus
    if {$supply eq ""} {
        set supply $stimulus
    }
    set channel [open $name.sp w]
    puts $channel "thrumboot model: $name"
    puts $channel ".include $header"
    puts $channel ".include $cells"
    puts $channel ".include $top"
    puts $channel ".include $wires"
    puts $channel ".include $load"
    puts $channel ".include $supply"
    puts $channel ""
    puts $channel "vinp inps 0 $inp"
    puts $channel "vinn inns 0 $inn"
    puts $channel ".include $harness"
    puts $channel ""
    puts $channel ".control"
    puts $channel "save $saves"
    # from zero at power-up, because the hold nodes float in dc
    puts $channel "tran 50n [fmt $stop] uic"
    puts $channel "set wr_singlescale"
    puts $channel "set wr_vecnames"
    puts $channel "option numdgt=9"
    puts $channel "wrdata $name.data $saves"
    puts $channel "quit 0"
    puts $channel ".endc"
    puts $channel ".end"
    close $channel
}

# up to three ngspice runs at once, each on one thread
# each run writes its exit status to a file, which is polled, because pipes to
# parallel children were seen to report their end only when the last one ended
proc run_decks {runs} {
    set queue $runs
    set running {}
    set seconds [dict create]
    set failure ""
    while {[llength $queue] > 0 || [llength $running] > 0} {
        while {[llength $running] < 3 && [llength $queue] > 0} {
            set queue [lassign $queue name]
            file delete -force $name.data $name.log $name.err $name.status
            exec sh -c {ngspice -b -o "$1.log" "$1.sp" > "$1.err" 2>&1; echo $? > "$1.status"} sh $name &
            dict set seconds $name [clock milliseconds]
            lappend running $name
        }
        after 200
        foreach name $running {
            if {[file exists $name.status]} {
                set channel [open $name.status r]
                set status [string trim [read $channel]]
                close $channel
                if {$status eq ""} continue
                dict set seconds $name [expr {([clock milliseconds] - [dict get $seconds $name]) / 1000.0}]
                set running [lsearch -all -inline -exact -not $running $name]
                # the runs still going are left to end, so none outlives the bench
                if {$status ne "0" && $failure eq ""} {
                    set failure "$name: ngspice exited with status $status, see [file join [pwd] $name.log]"
                    set queue {}
                }
            }
        }
    }
    if {$failure ne ""} {
        fail $failure
    }
    foreach name $runs {
        check_log $name [file join [pwd] $name.log]
        puts [format "run %-10s %6.1f s" $name [dict get $seconds $name]]
    }
}

proc read_run {name stop} {
    if {[catch {stress::read_table $name.data} table]} {
        fail "$name: $table"
    }
    set last [lindex [dict get $table time] end]
    if {$last < $stop - 1e-9} {
        fail "$name: waveforms end at $last s, expected $stop s"
    }
    if {[catch {fit::check_wave [dict get $table time] [dict get $table time]} message]} {
        fail "$name: $message"
    }
    return $table
}

proc column {table name} {
    if {![dict exists $table $name]} {
        fail "no column $name in the waveform table"
    }
    dict get $table $name
}

# points of a column from start to stop and one either side; read_run has
# checked the whole table, so only the slice is checked again
proc slice {table name start stop} {
    set times [column $table time]
    set first [expr {max(0, [fit::locate $times $start] - 1)}]
    set last [expr {min([llength $times] - 1, [fit::locate $times $stop] + 1)}]
    list [lrange $times $first $last] [lrange [column $table $name] $first $last]
}

proc window {table name start stop} {
    fit::window {*}[slice $table $name $start $stop] $start $stop
}

proc value_at {table name t} {
    fit::sample {*}[slice $table $name $t $t] $t
}

# held differences of the strobed clocks, each at offset at into its period
proc strobed {table clock_period at} {
    global warmup points
    set held {}
    for {set k $warmup} {$k < $warmup + $points} {incr k} {
        set t [expr {$k * $clock_period + $at}]
        lappend held [expr {[value_at $table outp $t] - [value_at $table outn $t]}]
    }
    return $held
}

# a phase falling mid-swing near the clk edge of clock k
proc falling {table name k} {
    falling_near $table $name [clock_edge $k]
}

proc falling_near {table name edge} {
    global vdd
    lassign [slice $table $name [expr {$edge - 5e-9}] [expr {$edge + 30e-9}]] times values
    fit::crossing $times $values [expr {$vdd / 2.0}] fall [expr {$edge - 5e-9}]
}

proc bot_fall {table k} {
    falling $table bot $k
}

proc sine {bin length t sign} {
    global center amplitude fs
    set w [expr {2.0 * acos(-1.0) * $bin * $fs / $length}]
    list [expr {$center + $sign * $amplitude * sin($w * $t)}] [expr {$sign * $amplitude * $w * cos($w * $t)}]
}

proc write_table {path columns rows} {
    set channel [open $path w]
    puts $channel "# [join $columns { }]"
    foreach row $rows {
        puts $channel [join $row " "]
    }
    close $channel
}

proc span {values} {
    set values [lsort -real $values]
    list [lindex $values 0] [lindex $values end]
}

# fitted polynomial at 81 points from 0.2 to 1.0 V, for its extremes
proc curve {coefficients} {
    global center amplitude
    set values {}
    for {set i 0} {$i <= 80} {incr i} {
        set v [expr {$center - $amplitude + 2.0 * $amplitude * $i / 80.0}]
        lappend values [fit::evaluate $coefficients $v $center]
    }
    return $values
}

enter_run_folder

# track run: one level a clock, a step in the middle of each track
set levels {}
foreach deviation $deviations {
    lappend levels $deviation [expr {-$deviation}]
}
lappend levels 0.0
set levels [lsort -real -decreasing $levels]
set track(p) [list 0 [expr {$center + [lindex $levels 0]}]]
set track(n) [list 0 [expr {$center - [lindex $levels 0]}]]
set k $warmup
foreach deviation $levels {
    set change [expr {$change_time + ($k - 1) * $period}]
    set at [expr {$step_time + $k * $period}]
    foreach side {p n} sign {1 -1} {
        set level [expr {$center + $sign * $deviation}]
        set moved [expr {$level + $sign * $step}]
        lappend track($side) $change [lindex $track($side) end] [expr {$change + $edge}] $level \
            $at $level [expr {$at + $step_edge}] $moved
        for {set i 1} {$i * $step_grid <= [lindex $step_fit 1]} {incr i} {
            lappend track($side) [expr {$at + $step_edge + $i * $step_grid}] $moved
        }
    }
    incr k
}
set track_stop [expr {($warmup + [llength $levels]) * $period}]
write_deck track [pwl $track(p)] [pwl $track(n)] "outp outn i(vinp) i(vinn) bot" $track_stop

# staircase run: for each deviation d, clocks at d d d d -d d -d -d -d -d, so
# that each level is strobed after three clocks at itself (static) and after
# its mirror (mirror), as a sine near half the sample rate meets it
set sequence {}
set kinds {}
foreach deviation $deviations {
    set minus [expr {-$deviation}]
    lappend sequence $deviation $deviation $deviation $deviation $minus $deviation $minus $minus $minus $minus
    lappend kinds entry settle settle static mirror mirror mirror settle settle static
}
lappend sequence 0.0 0.0 0.0 0.0
lappend kinds entry settle settle static
lassign [staircase $sequence $warmup] stair_p stair_n
set stair_stop [expr {($warmup + [llength $sequence]) * $period}]
write_deck stair [pwl $stair_p] [pwl $stair_n] "outp outn inps inns clk trk bot" $stair_stop

# droop run: held value h, then input u from just after the hold edge
set droop(p) [list 0 [lindex $droop_held 0]]
set droop(n) [list 0 [expr {2 * $center - [lindex $droop_held 0]}]]
set droop_cases {}
set k $warmup
foreach held $droop_held {
    foreach side {p n} sign {1 -1} {
        set back [expr {($k - 1) * $period + [lindex $droop_window 1] + 10e-9}]
        set h [expr {$center + $sign * ($held - $center)}]
        lappend droop($side) $back [lindex $droop($side) end] [expr {$back + $edge}] $h
    }
    incr k $droop_settle
    foreach input $droop_input {
        set back [expr {($k - 1) * $period + [lindex $droop_window 1] + 10e-9}]
        set move [expr {$k * $period + $droop_move}]
        foreach side {p n} sign {1 -1} {
            set h [expr {$center + $sign * ($held - $center)}]
            set u [expr {$center + $sign * ($input - $center)}]
            lappend droop($side) $back [lindex $droop($side) end] [expr {$back + $edge}] $h \
                $move $h [expr {$move + $edge}] $u
        }
        lappend droop_cases $k $held $input
        incr k
    }
}
set droop_stop [expr {$k * $period}]
write_deck droop [pwl $droop(p)] [pwl $droop(n)] "outp outn inps inns" $droop_stop

# recovery run: differences d, p at centre + d/2 and n at centre - d/2; each
# clock is {excursion held t_excursion t_held}, an empty entry keeping its value
set recovery_clocks {}
foreach group [list $held_before $excursions $excursions $held_after] {
    foreach entry $group {
        if {[llength $entry] == 4} {
            lappend recovery_clocks $entry
            continue
        }
        lassign $entry level count
        lappend recovery_clocks [list "" $level "" $held_step]
        for {set i 1} {$i < $count} {incr i} {
            lappend recovery_clocks [list "" $level "" ""]
        }
    }
}
set first [lindex $recovery_clocks 0 1]
set recovery(p) [list 0 [expr {$center + $first / 2.0}]]
set recovery(n) [list 0 [expr {$center - $first / 2.0}]]
set previous $first
set k $warmup
foreach entry $recovery_clocks {
    lassign $entry excursion level at_excursion at_level
    set base [expr {$k * $period + $track_start}]
    foreach value [list $excursion $level] at [list $at_excursion $at_level] {
        if {$at eq "" || $value == $previous} continue
        set t [expr {$base + $at}]
        lappend recovery(p) $t [expr {$center + $previous / 2.0}] [expr {$t + $edge}] [expr {$center + $value / 2.0}]
        lappend recovery(n) $t [expr {$center - $previous / 2.0}] [expr {$t + $edge}] [expr {$center - $value / 2.0}]
        set previous $value
    }
    incr k
}
set recovery_stop [expr {$k * $period + $track_start}]
write_deck recovery [pwl $recovery(p)] [pwl $recovery(n)] "outp outn" $recovery_stop

# records
set record_stop [expr {($warmup + $points) * $period + $strobe - $period + 0.1e-6}]
foreach name {fast slow} bin [list $fast_bin $slow_bin] {
    set frequency [fmt [expr {$fs * $bin / $points}]]
    write_deck $name "sin($center $amplitude $frequency 0 0 0)" "sin($center -$amplitude $frequency 0 0 0)" \
        "outp outn inps inns bot" $record_stop
}

# 1 MS/s record, at tt
if {$transistors_1m} {
    set record_stop_1m [expr {($warmup + $points) * $period_1m + $strobe_1m - $period_1m + 0.1e-6}]
    set frequency [fmt [expr {$fast_bin / ($period_1m * $points)}]]
    write_deck fast_1m "sin($center $amplitude $frequency 0 0 0)" "sin($center -$amplitude $frequency 0 0 0)" \
        "outp outn clk bot" $record_stop_1m $stimulus_1m
}

# rate change run, at tt: clocks at 250 kS/s up to the hold of the step's clock,
# then at 1 MS/s; each clock starts 100 ns into its period as in clock.spice and
# clock_1m.spice, and every edge has its time points
set rate_step [expr {$warmup + [lindex $held_before 0 1]}]
set rate_start [expr {($rate_step + 1) * $period}]
set rate_stop [expr {$rate_start + $rate_fast_clocks * $period_1m + $track_start}]
set rate_before [lindex $held_before 0 0]
set rate_after [lindex $held_before 1 0]
set rate_change [expr {$rate_step * $period + $track_start + $held_step}]
if {$transistors_1m} {
    set clock {0 0}
    for {set k 0} {$k <= $rate_step} {incr k} {
        set t [expr {$k * $period + 100e-9}]
        lappend clock [fmt $t] 0 [fmt [expr {$t + 2e-9}]] {{vdd}} [fmt [expr {$t + 2e-6}]] {{vdd}} [fmt [expr {$t + 2.002e-6}]] 0
    }
    for {set j 0} {$j < $rate_fast_clocks} {incr j} {
        set t [expr {$rate_start + $j * $period_1m + 100e-9}]
        lappend clock [fmt $t] 0 [fmt [expr {$t + 2e-9}]] {{vdd}} [fmt [expr {$t + 250e-9}]] {{vdd}} [fmt [expr {$t + 252e-9}]] 0
    }
    set text "vclk clks 0 pwl("
    set count 0
    foreach {t value} $clock {
        if {$count > 0 && $count % 4 == 0} {
            append text "\n+ "
        }
        append text "$t $value "
        incr count
    }
    set channel [open rate_stimulus.spice w]
    puts $channel "* supply, clock and enable of the rate change run, generated by benches/model.tcl"
    puts $channel "vdd vdd 0 pwl(0 0 10n {vdd})"
    puts $channel "[string trim $text])"
    puts $channel ".include [file join $root benches edges.spice]"
    # the 250 kS/s points go on past the change, where they fall on every other 1 MS/s rise
    puts $channel "xclk_points edge_points delay=100n period=2u"
    puts $channel "xclk_rise_points_1m edge_points delay=[fmt [expr {$rate_start + 100e-9}]] period=1u"
    puts $channel "xclk_fall_points_1m edge_points delay=[fmt [expr {$rate_start + 350e-9}]] period=1u"
    puts $channel "ven ens 0 pwl(0 0 20n 0 22n {vdd})"
    puts $channel "xen_points edge_points delay=20n period=1"
    close $channel
    foreach side {p n} sign {1 -1} {
        set rate_input($side) [list 0 [expr {$center + $sign * $rate_before / 2.0}] \
            $rate_change [expr {$center + $sign * $rate_before / 2.0}] \
            [expr {$rate_change + $edge}] [expr {$center + $sign * $rate_after / 2.0}]]
    }
    write_deck rate [pwl $rate_input(p)] [pwl $rate_input(n)] "outp outn clk bot" $rate_stop [file join [pwd] rate_stimulus.spice]
}

# longest first, three at a time
if {$transistors_1m} {
    run_decks {fast slow fast_1m recovery droop stair rate track}
} else {
    run_decks {fast slow recovery droop stair track}
}

# sampling instant from every clock of the staircase
set stair [read_run stair $stair_stop]
set delays {}
for {set k $warmup} {$k < $warmup + [llength $sequence]} {incr k} {
    if {[catch {expr {[bot_fall $stair $k] - [falling $stair clk $k]}} delay]} {
        fail "stair: clock $k: $delay"
    }
    lappend delays $delay
}
set t_bot [expr {[tcl::mathop::+ {*}$delays] / [llength $delays]}]
lassign [span $delays] low high
puts [format "t_bot %.4f ns (%.4f to %.4f over %d clocks)" [expr {$t_bot * 1e9}] [expr {$low * 1e9}] [expr {$high * 1e9}] [llength $delays]]
if {$t_bot <= 0 || $high - $low > 0.1e-9} {
    fail "sampling instant is not steady: [expr {$low * 1e9}] to [expr {$high * 1e9}] ns"
}

# track time constant and charge from every step
set track_table [read_run track $track_stop]
set times [column $track_table time]
set steps {}
set k $warmup
foreach deviation $levels {
    set at [expr {$step_time + $k * $period}]
    foreach side {p n} sign {1 -1} {
        set v [expr {$center + $sign * $deviation}]
        lassign $step_fit from to
        lassign [window $track_table out$side [expr {$at + $step_edge + $from}] [expr {$at + $step_edge + $to}]] ts ys
        if {[catch {fit::exponential $ts $ys} result]} {
            fail "track: step at $v V on $side: $result"
        }
        set tau [dict get $result tau]
        set moved [expr {[dict get $result amplitude] * -$sign}]
        if {$moved < 0.1 * $step || $moved > 1.5 * $step} {
            fail "track: step at $v V on $side moved the hold node by $moved V, not about $step V"
        }
        lassign [window $track_table i(vin$side) [expr {$at - 100e-9}] [expr {$at + 300e-9}]] ts is
        if {[catch {fit::integral $ts $is $at [expr {$at + 200e-9}]} charge]} {
            fail "track: charge of the step at $v V on $side: $charge"
        }
        set charge [expr {-$charge}]
        set capacitance [expr {$charge / ($sign * $step)}]
        lappend steps [list $side $v $tau $capacitance [dict get $result rms]]
    }
    incr k
}
set capacitances {}
foreach entry $steps {
    lappend capacitances [lindex $entry 3]
}
set c_hold [expr {[tcl::mathop::+ {*}$capacitances] / [llength $capacitances]}]
if {$c_hold <= 0} {
    fail "charge drawn on the steps gives a hold capacitance of $c_hold F"
}
foreach side {p n} {
    set list {}
    foreach entry $steps {
        if {[lindex $entry 0] eq $side} {
            lappend list [lindex $entry 3]
        }
    }
    lassign [span $list] low high
    puts [format "c_hold %s %.4f to %.4f pF" $side [expr {$low * 1e12}] [expr {$high * 1e12}]]
}

set xs {}
set ys {}
foreach entry $steps {
    lassign $entry side v tau
    lappend xs $v
    lappend ys [expr {$tau / $c_hold - $source_ohms}]
}
if {[catch {fit::polynomial $xs $ys $order $center} ron]} {
    fail "track resistance fit: $ron"
}
set rows {}
foreach entry $steps x $xs y $ys {
    lassign $entry side v tau capacitance rms
    lappend rows [list $side [fmt $v] [fmt [expr {$tau * 1e9}]] [fmt [expr {$capacitance * 1e12}]] \
        [fmt $y] [fmt [fit::evaluate $ron $v $center]] [fmt [expr {$rms * 1e6}]]]
}
write_table ron.txt {side v_v tau_ns c_pf ron_ohm ron_fit_ohm fit_rms_uv} $rows
lassign [span [curve $ron]] ron_min ron_max
if {$ron_min <= 0} {
    fail "fitted track resistance falls to $ron_min ohm within the input range"
}

# droop rate from each hold, a straight line over the window
set droop_table [read_run droop $droop_stop]
set times [column $droop_table time]
set hs {}
set us {}
set rates {}
set droop_rows {}
foreach {k held input} $droop_cases {
    lassign $droop_window from to
    foreach side {p n} {
        lassign [window $droop_table out$side [expr {$k * $period + $from}] [expr {$k * $period + $to}]] ts ys
        if {[catch {fit::polynomial $ts $ys 1} line]} {
            fail "droop: clock $k on $side: $line"
        }
        set h [lindex $ys 0]
        set u [value_at $droop_table in${side}s [expr {$k * $period + $from}]]
        lappend hs $h
        lappend us $u
        lappend rates [lindex $line 1]
        lappend droop_rows [list $side $h $u [lindex $line 1]]
    }
}
if {[catch {fit::quadratic2 $hs $us $rates $center} leak]} {
    fail "droop fit: $leak"
}
set rows {}
foreach row $droop_rows {
    lassign $row side h u rate
    lappend rows [list $side [fmt $h] [fmt $u] [fmt $rate] [fmt [fit::evaluate2 $leak $h $u $center]]]
}
write_table droop.txt {side held_v input_v rate_v_per_s rate_fit_v_per_s} $rows

# recovery of the comparator fixture's input devices, from the recovery run:
# per side the difference of its own level less the other's and its own level
# on a grid from its first step, because ngspice writes no point at zero
proc grid_traces {table stop} {
    global recovery_grid
    set count [expr {int(floor(($stop - 1e-9) / $recovery_grid))}]
    set times [column $table time]
    foreach side {p n} {
        if {[catch {fit::resample $times [column $table out$side] $recovery_grid $recovery_grid $count} level($side)]} {
            fail "recovery grid of out$side: $level($side)"
        }
    }
    set traces {}
    foreach own {p n} other {n p} {
        set differences {}
        foreach a $level($own) b $level($other) {
            lappend differences [expr {$a - $b}]
        }
        lappend traces [list $differences $level($own)]
    }
    return $traces
}

proc grid_index {t} {
    global recovery_grid
    expr {int(round($t / $recovery_grid)) - 1}
}

set recovery_table [read_run recovery $recovery_stop]
set recovery_traces [grid_traces $recovery_table $recovery_stop]
set recovery_windows_read {}
set recovery_rows {}
for {set k $warmup} {$k < $warmup + [llength $recovery_clocks]} {incr k} {
    foreach side {p n} trace {0 1} {
        foreach window $recovery_windows {
            lassign $window from to
            set a [expr {$k * $period + $from}]
            set b [expr {$k * $period + $to}]
            set start [value_at $recovery_table out$side $a]
            set drift [expr {[value_at $recovery_table out$side $b] - $start
                - [fit::evaluate2 $leak $start $start $center] * ($b - $a)}]
            lappend recovery_windows_read [list $trace [grid_index $a] [grid_index $b] $drift]
            lappend recovery_rows [list $side $k $a $b $drift]
        }
    }
}
set start_time [clock milliseconds]
if {[catch {fit::recovery $recovery_grid $recovery_traces $recovery_windows_read} recovery_fit]} {
    fail "recovery fit: $recovery_fit"
}
puts [format "recovery fit %.1f s" [expr {([clock milliseconds] - $start_time) / 1000.0}]]
puts [format "recovery tau_on %.4g s, tau_off %.4g s, center %.4f V, width %.4f V, coupling %.3f /V, gain %.4g V, rms %.3f uV" \
    {*}[lmap key {tau_on tau_off center width coupling gain} {dict get $recovery_fit $key}] \
    [expr {[dict get $recovery_fit rms] * 1e6}]]

# ln u of the fitted recovery on a run's grid
proc recovery_states {traces} {
    global recovery_grid recovery_fit
    set states {}
    foreach trace $traces {
        lassign $trace differences levels
        lappend states [fit::recovery_run $differences $levels $recovery_grid [dict get $recovery_fit tau_on] \
            [dict get $recovery_fit tau_off] [dict get $recovery_fit center] [dict get $recovery_fit width] \
            [dict get $recovery_fit coupling]]
    }
    return $states
}

proc recovery_drift {states side from to} {
    global recovery_fit
    set trace [expr {$side eq "p" ? 0 : 1}]
    set a [lindex $states $trace [grid_index $from]]
    set b [lindex $states $trace [grid_index $to]]
    if {$a eq "" || $b eq ""} {
        fail "recovery state from $from to $to s lies outside its grid"
    }
    expr {[dict get $recovery_fit gain] * ($b - $a)}
}

set recovery_model [recovery_states $recovery_traces]
set rows {}
set squares 0.0
foreach row $recovery_rows {
    lassign $row side k a b drift
    set modelled [recovery_drift $recovery_model $side $a $b]
    set squares [expr {$squares + ($drift - $modelled) ** 2}]
    lappend rows [list $side $k [fmt $a] [fmt $b] [fmt [expr {$drift * 1e6}]] [fmt [expr {$modelled * 1e6}]]]
}
write_table recovery.txt {side clock from_s to_s drift_uv model_uv} $rows

# the step from the first held level to the second: drift over each hold that follows, p side
set changed [expr {$warmup + [lindex $held_before 0 1]}]
set measured {}
set modelled {}
for {set k $changed} {$k < $changed + 5} {incr k} {
    set a [expr {$k * $period + [lindex $recovery_windows 0 0]}]
    set b [expr {$k * $period + [lindex $recovery_windows end 1]}]
    set start [value_at $recovery_table outp $a]
    set drift [expr {[value_at $recovery_table outp $b] - $start}]
    set leakage [expr {[fit::evaluate2 $leak $start $start $center] * ($b - $a)}]
    lappend measured [format %.2f [expr {$drift / ($b - $a)}]]
    lappend modelled [format %.2f [expr {($leakage + [recovery_drift $recovery_model p $a $b]) / ($b - $a)}]]
}
puts "drift after the step from [lindex $held_before 0 0] to [lindex $held_before 1 0] V, holds 1 to 5, p side:\
 transistors [join $measured {, }] uV/us, model with leakage [join $modelled {, }] uV/us"

# leakage and recovery from the sampling instant to a strobe, which the model adds itself
proc hold_drift {held input states side sample at} {
    global leak center
    expr {[fit::evaluate2 $leak $held $input $center] * ($at - $sample) + [recovery_drift $states $side $sample $at]}
}

# pedestal: held just after the hold edge less the input at the sampling instant
set stair_states [recovery_states [grid_traces $stair $stair_stop]]
set pedestal_points {}
set k $warmup
foreach deviation $sequence kind $kinds {
    set sample [bot_fall $stair $k]
    foreach side {p n} sign {1 -1} {
        set v [value_at $stair in${side}s $sample]
        set at [expr {$k * $period + $hold_start}]
        set held [value_at $stair out$side $at]
        set pedestal [expr {$held - $v - [hold_drift $held $v $stair_states $side $sample $at]}]
        if {$kind ne "settle"} {
            lappend pedestal_points [list $side $v $kind $pedestal]
        }
    }
    incr k
}

# transistor records, mid-hold and just after the hold edge
set tables(slow) [read_run slow $record_stop]
set tables(fast) [read_run fast $record_stop]
set records {fast_mid fast_start slow_mid slow_start}
foreach name $records {
    lassign [split $name _] speed when
    set table $tables($speed)
    set bin [set ${speed}_bin]
    set at [expr {$when eq "mid" ? $strobe : $hold_start}]
    set held [strobed $table $period $at]
    set record(transistor_$name) $held
    if {[catch {dft::analyze $held $points $bin} result]} {
        fail "transistor $name record: $result"
    }
    set spectrum(transistor_$name) $result
}

# transistor records at 1 MS/s, mid-hold and just after the hold edge, and the
# sampling instant from each clock
if {$transistors_1m} {
    set table_1m [read_run fast_1m $record_stop_1m]
    foreach name {fast_1m fast_1m_start} at [list $strobe_1m $hold_start_1m] {
        set held [strobed $table_1m $period_1m $at]
        set record(transistor_$name) $held
        if {[catch {dft::analyze $held $points $fast_bin} result]} {
            fail "transistor $name record: $result"
        }
        set spectrum(transistor_$name) $result
    }
    set delays {}
    for {set k $warmup} {$k < $warmup + $points} {incr k} {
        set nominal [expr {$k * $period_1m + 101e-9 + $track_1m}]
        if {[catch {expr {[falling_near $table_1m bot $nominal] - [falling_near $table_1m clk $nominal]}} delay]} {
            fail "fast_1m: clock $k: $delay"
        }
        lappend delays $delay
    }
    lassign [span $delays] low high
    puts [format "t_bot at 1 MS/s %.4f ns (%.4f to %.4f over %d clocks), the model's %.4f ns from the staircase at 250 kS/s" \
        [expr {[tcl::mathop::+ {*}$delays] / [llength $delays] * 1e9}] [expr {$low * 1e9}] [expr {$high * 1e9}] \
        [llength $delays] [expr {$t_bot * 1e9}]]
}

# pedestal from the slow record, with the lag that the model's own tracking adds taken out
set slow_states [recovery_states [grid_traces $tables(slow) $record_stop]]
for {set k $warmup} {$k < $warmup + $points} {incr k} {
    set sample [bot_fall $tables(slow) $k]
    foreach side {p n} sign {1 -1} {
        lassign [sine $slow_bin $points $sample $sign] v slope
        set tau [expr {($source_ohms + [fit::evaluate $ron $v $center]) * $c_hold}]
        set at [expr {$k * $period + $hold_start}]
        set held [value_at $tables(slow) out$side $at]
        set pedestal [expr {$held - $v + $tau * $slope - [hold_drift $held $v $slow_states $side $sample $at]}]
        lappend pedestal_points [list $side $v moving $pedestal]
    }
}

set low [expr {$center - $amplitude}]
set high [expr {$center + $amplitude}]
set xs {}
set ys {}
foreach entry $pedestal_points {
    lassign $entry side v kind pedestal
    if {$kind in {static moving}} {
        lappend xs $v
        lappend ys $pedestal
    }
}
if {[catch {fit::chebyshev $xs $ys $pedestal_order $low $high} ped]} {
    fail "pedestal fit: $ped"
}

# the fit against the dc staircase, and the staircases against the slow sine
set residuals {}
foreach entry $pedestal_points {
    lassign $entry side v kind pedestal
    if {$kind eq "static"} {
        lappend residuals [expr {($pedestal - [fit::evaluate_chebyshev $ped $v $low $high]) * 1e6}]
    }
}
lassign [span $residuals] low_residual high_residual
set squares 0.0
foreach residual $residuals {
    set squares [expr {$squares + $residual ** 2}]
}
puts [format "pedestal fit of order %d less the dc staircase: %.1f to %.1f uV, rms %.1f uV over %d points" \
    $pedestal_order $low_residual $high_residual [expr {sqrt($squares / [llength $residuals])}] [llength $residuals]]
foreach kind {static mirror moving} {
    set xs {}
    set ys {}
    foreach entry $pedestal_points {
        if {[lindex $entry 2] eq $kind} {
            lappend xs [lindex $entry 1]
            lappend ys [lindex $entry 3]
        }
    }
    if {[catch {fit::polynomial $xs $ys $order $center} alone($kind)]} {
        fail "pedestal fit of the $kind points: $alone($kind)"
    }
}
foreach kind {static mirror} {
    set differences {}
    foreach a [curve $alone($kind)] b [curve $alone(moving)] {
        lappend differences [expr {($a - $b) * 1e6}]
    }
    lassign [span $differences] low_difference high_difference
    puts [format "pedestal from the %s staircase less the slow sine, quartics of each: %.1f to %.1f uV" \
        $kind $low_difference $high_difference]
}
set rows {}
foreach entry $pedestal_points {
    lassign $entry side v kind pedestal
    lappend rows [list $side [fmt $v] $kind [fmt [expr {$pedestal * 1e6}]] \
        [fmt [expr {[fit::evaluate_chebyshev $ped $v $low $high] * 1e6}]]]
}
write_table pedestal.txt {side v_v history pedestal_uv pedestal_fit_uv} $rows
set values {}
for {set i 0} {$i <= 80} {incr i} {
    lappend values [fit::evaluate_chebyshev $ped [expr {$low + ($high - $low) * $i / 80.0}] $low $high]
}
lassign [span $values] ped_min ped_max

# parameter file of the model, and two with a new term left out to show what it carries:
# no recovery, and the pedestal series cut after its fourth term
set lines [list "corner_vdd [fmt $vdd]" "temp_k [fmt [expr {$temp + 273.15}]]" "v_center [fmt $center]" \
    "v_half [fmt $amplitude]" "r_source [fmt $source_ohms]" "c_hold [fmt $c_hold]" "t_bot [fmt $t_bot]"]
foreach coefficient $ron index {0 1 2 3 4} {
    lappend lines "ron_$index [fmt $coefficient]"
}
set index 0
foreach coefficient $ped {
    lappend lines "ped_$index [fmt $coefficient]"
    incr index
}
foreach coefficient $leak name {00 10 01 20 11 02} {
    lappend lines "leak_$name [fmt $coefficient]"
}
foreach key {tau_on tau_off center width coupling gain} {
    lappend lines "rec_$key [fmt [dict get $recovery_fit $key]]"
}
set parameters [file join $directory model.params]
foreach variant {full no_recovery order_4} {
    set channel [open [file join $directory model_$variant.params] w]
    puts $channel "# generated by benches/model.tcl at $corner ([setting SIGNOFF_PROCESS], $vdd V, $temp C)"
    foreach line $lines {
        lassign $line key value
        if {$variant eq "no_recovery" && $key eq "rec_gain"
                || $variant eq "order_4" && [regexp {^ped_([0-9]+)$} $key -> k] && $k > 4} {
            set line "$key 0"
        }
        puts $channel $line
    }
    close $channel
}
file rename -force [file join $directory model_full.params] $parameters

# model records in Icarus
set program [file join $directory model.vvp]
if {[catch {exec iverilog -g2012 -o $program {*}$sources 2>@1} message]} {
    fail "iverilog: $message"
}
proc model_record {name length bin noise at {parameters ""} {clock {}}} {
    global program seed
    if {$parameters eq ""} {
        set parameters $::parameters
    }
    set path [file join [pwd] $name.record]
    file delete -force $path $name.txt
    if {[catch {
        exec vvp -n $program +params=$parameters +out=$path +points=$length +bin=$bin +noise=$noise +seed=$seed \
            +strobe=$at {*}$clock 2>@1
    } message]} {
        fail "$name: the model record failed: $message"
    }
    if {[catch {dft::read_record $path} samples]} {
        fail "$name: $samples"
    }
    if {[llength $samples] != $length} {
        fail "$name: the model wrote [llength $samples] samples, expected $length"
    }
    set rows {}
    set k 3
    foreach value $samples {
        lappend rows [list $k $value]
        incr k
    }
    write_table $name.txt {clock held_v} $rows
    return $samples
}
set start [clock milliseconds]
foreach name $records {
    lassign [split $name _] speed when
    set bin [set ${speed}_bin]
    set record(model_$name) [model_record model_$name $points $bin 0 [expr {$when eq "mid" ? $strobe : $hold_start}]]
    if {[catch {dft::analyze $record(model_$name) $points $bin} result]} {
        fail "model $name record: $result"
    }
    set spectrum(model_$name) $result
}
set clock_1m [list +period=[fmt $period_1m] +track=[fmt $track_1m]]
foreach name {fast_1m fast_1m_start} at [list $strobe_1m $hold_start_1m] {
    set record(model_$name) [model_record model_$name $points $fast_bin 0 $at "" $clock_1m]
    if {[catch {dft::analyze $record(model_$name) $points $fast_bin} result]} {
        fail "model $name record: $result"
    }
    set spectrum(model_$name) $result
}
set record(model_long) [model_record model_4096 $long_points $long_bin 1 $strobe]
if {[catch {dft::analyze $record(model_long) $long_points $long_bin} result]} {
    fail "model_4096: $result"
}
set spectrum(model_long) $result
foreach variant {no_recovery order_4} {
    set listed {}
    foreach name [concat $records fast_1m] {
        lassign [split $name _] speed when
        set bin [set ${speed}_bin]
        if {$when eq "1m"} {
            set timing [list $strobe_1m [file join $directory model_$variant.params] $clock_1m]
        } else {
            set timing [list [expr {$when eq "mid" ? $strobe : $hold_start}] [file join $directory model_$variant.params]]
        }
        set samples [model_record model_${variant}_$name $points $bin 0 {*}$timing]
        if {[catch {dft::analyze $samples $points $bin} result]} {
            fail "model $variant $name record: $result"
        }
        lappend listed [format "%s %.2f" $name [dict get $result sfdr_dbc]]
    }
    puts "model without [expr {$variant eq "order_4" ? "pedestal terms above the fourth" : "recovery"}],\
 sfdr in dBc: [join $listed {, }]"
}
puts [format "model records %.1f s" [expr {([clock milliseconds] - $start) / 1000.0}]]

foreach source {transistor model} {
    foreach name {fast_mid fast_1m} file {128 128_1m} {
        if {![info exists record(${source}_$name)]} continue
        set rows {}
        set k $warmup
        foreach value $record(${source}_$name) {
            lappend rows [list $k [fmt $value]]
            incr k
        }
        write_table ${source}_$file.txt {clock held_v} $rows
    }
}

# spurs of every 128-point record, the worst five each
foreach name [concat $records fast_1m fast_1m_start] {
    set bin [set [lindex [split $name _] 0]_bin]
    foreach source {transistor model} {
        if {![info exists record(${source}_$name)]} continue
        set spurs {}
        set b 1
        foreach level [dft::relative $record(${source}_$name) $points $bin] {
            if {$b != $bin} {
                lappend spurs [list $b $level]
            }
            incr b
        }
        set listed {}
        foreach spur [lrange [lsort -real -decreasing -index 1 $spurs] 0 4] {
            lappend listed [format "bin %d %.1f" {*}$spur]
        }
        puts [format "%-10s %-13s sfdr %6.2f dBc, sndr %6.2f dB, spurs in dBc: %s" $source $name \
            [dict get $spectrum(${source}_$name) sfdr_dbc] [dict get $spectrum(${source}_$name) sndr_db] [join $listed {, }]]
    }
}
puts [format "model_4096 sfdr %.2f dBc in bin %d, sndr %.2f dB" [dict get $spectrum(model_long) sfdr_dbc] \
    [dict get $spectrum(model_long) spur_bin] [dict get $spectrum(model_long) sndr_db]]

# the model in Icarus on given clk edges {time level ...} and input changes
# {time p n}, the first at time 0; returns the p side's drift over each hold
# {from to} in V/s
proc model_replay {name edges changes holds} {
    global replay_program parameters
    set events {}
    foreach {t level} $edges {
        lappend events [list $t clk $level]
    }
    foreach change $changes {
        lappend events [list [lindex $change 0] inputs [lrange $change 1 2]]
    }
    set clk 0
    lassign [lindex $changes 0] start p n
    set rows {}
    foreach event [lsort -real -index 0 $events] {
        lassign $event t kind value
        if {$kind eq "clk"} {
            set clk $value
        } else {
            lassign $value p n
        }
        lappend rows [list [fmt $t] $clk [fmt $p] [fmt $n]]
    }
    write_table $name.events {time_s clk inp_v inn_v} $rows
    set rows {}
    foreach hold $holds {
        foreach t $hold {
            lappend rows [list [fmt $t]]
        }
    }
    write_table $name.reads {time_s} $rows
    file delete -force $name.out
    if {[catch {
        exec vvp -n $replay_program +params=$parameters +events=$name.events +reads=$name.reads +out=$name.out 2>@1
    } message]} {
        fail "$name: the model replay failed: $message"
    }
    set channel [open $name.out r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    if {[llength $lines] != 2 * [llength $holds]} {
        fail "$name: the model wrote [llength $lines] reads, expected [expr {2 * [llength $holds]}]"
    }
    set drifts {}
    foreach {first second} $lines hold $holds {
        lassign $hold a b
        set start [lindex $first 1]
        set end [lindex $second 1]
        if {![string is double -strict $start] || ![string is double -strict $end]} {
            fail "$name: garbled reads \"$first\" and \"$second\""
        }
        lappend drifts [expr {($end - $start) / ($b - $a)}]
    }
    return $drifts
}

# p side's drift over each hold {from to} in V/s, of the transistors and of the
# fitted leakage and recovery on their own levels
proc hold_drifts {table stop holds} {
    global leak center
    set states [recovery_states [grid_traces $table $stop]]
    set measured {}
    set fitted {}
    foreach hold $holds {
        lassign $hold a b
        set start [value_at $table outp $a]
        lappend measured [expr {([value_at $table outp $b] - $start) / ($b - $a)}]
        set leakage [expr {[fit::evaluate2 $leak $start $start $center] * ($b - $a)}]
        lappend fitted [expr {($leakage + [recovery_drift $states p $a $b]) / ($b - $a)}]
    }
    list $measured $fitted
}

proc rates {values} {
    join [lmap value $values {format %.2f $value}] {, }
}

proc worst_miss {model measured} {
    set worst 0.0
    foreach a $model b $measured {
        set worst [expr {max($worst, abs($a - $b))}]
    }
    return $worst
}

# rate change, at tt: the step's own 250 kS/s hold, then every 1 MS/s hold,
# against the same step held at 250 kS/s
if {$transistors_1m} {
    set replay_program [file join $directory replay.vvp]
    if {[catch {exec iverilog -g2012 -o $replay_program {*}$replay_sources 2>@1} message]} {
        fail "iverilog: $message"
    }
    set holds_250k {}
    set edges_250k {}
    for {set k 0} {$k < $rate_step + 5} {incr k} {
        lappend edges_250k [expr {$k * $period + 101e-9}] 1 [clock_edge $k] 0
        if {$k >= $rate_step} {
            lappend holds_250k [list [expr {$k * $period + [lindex $recovery_windows 0 0]}] \
                [expr {$k * $period + [lindex $recovery_windows end 1]}]]
        }
    }
    set holds_rate [lrange $holds_250k 0 0]
    set edges_rate [lrange $edges_250k 0 [expr {4 * ($rate_step + 1) - 1}]]
    for {set j 0} {$j < $rate_fast_clocks} {incr j} {
        set base [expr {$rate_start + $j * $period_1m}]
        lappend edges_rate [expr {$base + 101e-9}] 1 [expr {$base + 101e-9 + $track_1m}] 0
        lappend holds_rate [list [expr {$base + [lindex $rate_window 0]}] [expr {$base + [lindex $rate_window 1]}]]
    }
    set changes [list [list 0 [expr {$center + $rate_before / 2.0}] [expr {$center - $rate_before / 2.0}]] \
        [list [expr {$rate_change + $edge / 2.0}] [expr {$center + $rate_after / 2.0}] [expr {$center - $rate_after / 2.0}]]]

    lassign [hold_drifts $recovery_table $recovery_stop $holds_250k] measured_250k fitted_250k
    set icarus_250k [model_replay replay_250k $edges_250k $changes $holds_250k]
    set rate_table [read_run rate $rate_stop]
    lassign [hold_drifts $rate_table $rate_stop $holds_rate] measured_rate fitted_rate
    set icarus_rate [model_replay replay_rate $edges_rate $changes $holds_rate]

    puts "model in Icarus on the same step at 250 kS/s, holds 1 to 5, p side: [rates $icarus_250k] uV/us"
    puts "drift after the step from $rate_before to $rate_after V at 250 kS/s and clocks at 1 MS/s from the end of its hold,\
 holds 1 to [llength $holds_rate] (the first at 250 kS/s), p side, in uV/us:"
    puts "  transistors        [rates $measured_rate]"
    puts "  model with leakage [rates $fitted_rate]"
    puts "  model in Icarus    [rates $icarus_rate]"
    set rows {}
    foreach hold $holds_rate a $measured_rate b $fitted_rate c $icarus_rate {
        lappend rows [list [fmt [lindex $hold 0]] [fmt [lindex $hold 1]] [fmt $a] [fmt $b] [fmt $c]]
    }
    write_table rate_change.txt {from_s to_s transistor_uv_per_us fitted_uv_per_us icarus_uv_per_us} $rows
    set miss_250k [worst_miss $icarus_250k $measured_250k]
    set miss_rate [worst_miss $icarus_rate $measured_rate]
    puts [format "worst miss of the model, in uV/us: %.2f fitted and %.2f in Icarus at 250 kS/s, %.2f and %.2f across the rate change" \
        [worst_miss $fitted_250k $measured_250k] $miss_250k [worst_miss $fitted_rate $measured_rate] $miss_rate]
}

set leak_values {}
foreach h {0.2 1.0} {
    foreach u {0.2 1.0} {
        lappend leak_values [fit::evaluate2 $leak $h $u $center]
    }
}
lassign [span $leak_values] leak_min leak_max

set model_sfdr [dict get $spectrum(model_fast_mid) sfdr_dbc]
set transistor_sfdr [dict get $spectrum(transistor_fast_mid) sfdr_dbc]
puts [format "sfdr_model_dbc = %.3f" $model_sfdr]
puts [format "sfdr_transistor_dbc = %.3f" $transistor_sfdr]
puts [format "sfdr_slow_transistor_dbc = %.3f" [dict get $spectrum(transistor_slow_mid) sfdr_dbc]]
puts [format "sfdr_hold_start_transistor_dbc = %.3f" [dict get $spectrum(transistor_fast_start) sfdr_dbc]]
puts [format "sfdr_delta_db = %.3f" [expr {abs($model_sfdr - $transistor_sfdr)}]]
puts [format "sfdr_delta_slow_db = %.3f" [expr {abs([dict get $spectrum(model_slow_mid) sfdr_dbc] \
    - [dict get $spectrum(transistor_slow_mid) sfdr_dbc])}]]
puts [format "sfdr_delta_hold_start_db = %.3f" [expr {abs([dict get $spectrum(model_fast_start) sfdr_dbc] \
    - [dict get $spectrum(transistor_fast_start) sfdr_dbc])}]]
puts [format "sfdr_model_1m_dbc = %.3f" [dict get $spectrum(model_fast_1m) sfdr_dbc]]
puts [format "sfdr_hold_start_model_1m_dbc = %.3f" [dict get $spectrum(model_fast_1m_start) sfdr_dbc]]
if {$transistors_1m} {
    puts [format "sfdr_transistor_1m_dbc = %.3f" [dict get $spectrum(transistor_fast_1m) sfdr_dbc]]
    puts [format "sfdr_hold_start_transistor_1m_dbc = %.3f" [dict get $spectrum(transistor_fast_1m_start) sfdr_dbc]]
    puts [format "sfdr_delta_1m_db = %.3f" [expr {abs([dict get $spectrum(model_fast_1m) sfdr_dbc] \
        - [dict get $spectrum(transistor_fast_1m) sfdr_dbc])}]]
    puts [format "drift_miss_250k_uv_per_us = %.3f" $miss_250k]
    puts [format "drift_miss_rate_change_uv_per_us = %.3f" $miss_rate]
}
puts [format "sndr_db = %.3f" [dict get $spectrum(model_long) sndr_db]]
puts [format "c_hold_pf = %.4f" [expr {$c_hold * 1e12}]]
puts [format "t_bot_ns = %.4f" [expr {$t_bot * 1e9}]]
puts [format "ron_min_ohm = %.1f" $ron_min]
puts [format "ron_max_ohm = %.1f" $ron_max]
puts [format "ron_span_ohm = %.1f" [expr {$ron_max - $ron_min}]]
puts [format "pedestal_min_uv = %.1f" [expr {$ped_min * 1e6}]]
puts [format "pedestal_max_uv = %.1f" [expr {$ped_max * 1e6}]]
puts [format "pedestal_span_uv = %.1f" [expr {($ped_max - $ped_min) * 1e6}]]
puts [format "leak_span_uv_per_us = %.4f" [expr {($leak_max - $leak_min)}]]
puts [format "recovery_tau_on_ns = %.3f" [expr {[dict get $recovery_fit tau_on] * 1e9}]]
puts [format "recovery_tau_off_us = %.3f" [expr {[dict get $recovery_fit tau_off] * 1e6}]]
puts [format "recovery_gain_uv = %.3f" [expr {[dict get $recovery_fit gain] * 1e6}]]
puts [format "recovery_rms_uv = %.3f" [expr {[dict get $recovery_fit rms] * 1e6}]]
