package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set work [file join $root build model-test [pid]]
source [file join $root tcl dft.tcl]

file delete -force $work
file mkdir $work

proc tool {name} {
    set path [auto_execok $name]
    if {$path eq ""} {
        error "$name is not on PATH"
    }
    return $path
}

proc case {name} {
    file join $::cases $name.par
}

# compiled once, on first use
proc image {name} {
    set path [file join $::work $name.vvp]
    if {![file exists $path]} {
        set sources [list [file join $::root model thrumboot.sv] [file join $::root model $name.sv]]
        exec {*}[tool iverilog] -g2012 -o $path {*}$sources 2>@1
    }
    return $path
}

# exit status and output of one vvp run
proc run {name args} {
    set status [catch {exec {*}[tool vvp] -n [image $name] {*}$args 2>@1} output options]
    if {$status} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error "vvp did not run: $output"
        }
        set status [lindex $code 2]
    }
    list $status $output
}

proc record {name params args} {
    set out [file join $::work $name.txt]
    file delete $out
    lassign [run record +params=[case $params] +out=$out {*}$args] status output
    if {$status != 0} {
        error "record $name ended with status $status: $output"
    }
    dft::read_record $out
}

# held differential value of strobe k = 3..130 for the 128-point record at bin 61,
# through a first-order track of time constant tau; clk rises at 101 ns
proc ideal {gain tau t_bot {period 4e-6} {track 2e-6}} {
    set pi [expr {acos(-1.0)}]
    set omega [expr {2.0 * $pi * 61.0 / 128.0 / $period}]
    set attenuation [expr {1.0 / sqrt(1.0 + ($omega * $tau) ** 2)}]
    set lag [expr {atan($omega * $tau)}]
    set samples {}
    for {set k 3} {$k < 131} {incr k} {
        set instant [expr {101e-9 + $track + $t_bot + $period * $k}]
        lappend samples [expr {$gain * 0.8 * $attenuation * sin($omega * $instant - $lag)}]
    }
    return $samples
}

proc worst_difference {first second} {
    if {[llength $first] != [llength $second]} {
        error "records of [llength $first] and [llength $second] samples"
    }
    set worst 0.0
    foreach a $first b $second {
        set worst [expr {max($worst, abs($a - $b))}]
    }
    return $worst
}

proc fails_with {pattern name args} {
    lassign [run $name {*}$args] status output
    list [expr {$status != 0}] [regexp -- $pattern $output]
}

# self-checking testbench

# no +params, which would take the place of each instance's own file
test model-1.1 {the testbench passes every check} -setup {
    set here [pwd]
    cd $root
} -body {
    lassign [run thrumboot_tb] status output
    list $status [regexp -line {^PASS thrumboot_tb$} $output] [regexp -line {^FAIL} $output]
} -cleanup {
    cd $here
} -result {0 1 0}

test model-1.2 {the testbench stops without its parameter file} -body {
    fails_with {cannot open parameter file .*model_absent\.par} thrumboot_tb +params=[case model_absent]
} -result {1 1}

# known answers through the record driver

test model-2.1 {offset cancels, gain and track lag show on every strobe} -body {
    set samples [record linear model_linear +points=128 +bin=61 +noise=0]
    set expected [ideal 1.002 [expr {(500.0 + 700.0) * 1e-12}] 1.5e-9]
    set worst [worst_difference $samples $expected]
    expr {$worst < 0.5e-6 ? "within" : "off by $worst V"}
} -result within

# T3(a sin x) = (3 a^3 - 3 a) sin x - a^3 sin 3x, a the side's amplitude over v_half
test model-2.2 {a third Chebyshev term gives its third harmonic and even terms cancel} -body {
    set result [dft::analyze [record cubic model_cubic +points=128 +bin=61 +noise=0] 128 61]
    set pi [expr {acos(-1.0)}]
    set omega [expr {2.0 * $pi * 61.0 / 128.0 * 250e3}]
    set side [expr {0.4 / sqrt(1.0 + ($omega * 1.2e-9) ** 2)}]
    set a [expr {$side / 0.4}]
    set c3 8e-3
    set expected [expr {20.0 * log10(($side + 3.0 * $c3 * ($a ** 3 - $a)) / ($c3 * $a ** 3))}]
    list [dict get $result spur_bin] [expr {abs([dict get $result sfdr_dbc] - $expected) < 0.5}] \
        [expr {abs([dict get $result thd_db] - $expected) < 0.5}]
} -result {55 1 1}

test model-2.3 {kT/C noise of both sides shows in the differential record} -body {
    set quiet [record linear model_linear +points=128 +bin=61 +noise=0]
    set noisy [record noisy model_linear +points=128 +bin=61 +noise=1 +seed=3]
    set sum 0.0
    foreach a $noisy b $quiet {
        set sum [expr {$sum + ($a - $b) ** 2}]
    }
    set rms [expr {sqrt($sum / 128)}]
    set expected [expr {sqrt(2.0 * 1.380649e-23 * 300 / 1e-12)}]
    expr {abs($rms / $expected - 1.0) < 0.2 ? "within" : "rms $rms V against $expected V"}
} -result within

test model-2.4 {a seed repeats its draws and another seed does not} -body {
    set first [record noisy model_linear +points=128 +bin=61 +noise=1 +seed=3]
    set again [record again model_linear +points=128 +bin=61 +noise=1 +seed=3]
    set other [record other model_linear +points=128 +bin=61 +noise=1 +seed=4]
    list [worst_difference $first $again] [expr {[worst_difference $first $other] > 1e-6}]
} -result {0.0 1}

# both strobes 10 ns after a point of the model's 20 ns refresh grid, where outputs are read;
# the model steps the decay on that grid, which leaves about 1 uV against the exponential
test model-2.5 {the strobe time moves the read within the hold} -body {
    set early [record early model_decay +points=128 +bin=61 +noise=0 +strobe=2.13e-6]
    set late [record late model_decay +points=128 +bin=61 +noise=0 +strobe=3.11e-6]
    set expected [expr {exp(-1e4 * (3.11e-6 - 2.13e-6))}]
    set worst 0.0
    foreach a $early b $late {
        set worst [expr {max($worst, abs($b - $expected * $a))}]
    }
    expr {$worst < 5e-6 ? "within" : "off by $worst V"}
} -result within

test model-2.6 {at 1 MS/s the strobes follow the shorter clock} -body {
    set samples [record fast model_linear +points=128 +bin=61 +noise=0 +period=1e-6 +track=250e-9]
    set expected [ideal 1.002 [expr {(500.0 + 700.0) * 1e-12}] 1.5e-9 1e-6 250e-9]
    set worst [worst_difference $samples $expected]
    expr {$worst < 0.5e-6 ? "within" : "off by $worst V"}
} -result within

# parameter files and plusargs that must stop the run

test model-3.1 {a missing parameter file} -body {
    fails_with {cannot open parameter file .*model_absent\.par} record \
        +params=[case model_absent] +out=[file join $work absent.txt] +points=8 +bin=3
} -result {1 1}

test model-3.2 {no parameter file given} -body {
    fails_with {no parameter file given} record +out=[file join $work none.txt] +points=8 +bin=3
} -result {1 1}

test model-3.3 {a value that is not a plain number} -body {
    fails_with {model_garbled\.par:7: value of c_hold is not a finite number: "1p"} record \
        +params=[case model_garbled] +out=[file join $work garbled.txt] +points=8 +bin=3
} -result {1 1}

test model-3.4 {a missing key} -body {
    fails_with {model_missing_key\.par: key t_bot missing} record \
        +params=[case model_missing_key] +out=[file join $work missing.txt] +points=8 +bin=3
} -result {1 1}

test model-3.5 {an unknown key} -body {
    fails_with {model_unknown_key\.par:14: unknown key ron_5} record \
        +params=[case model_unknown_key] +out=[file join $work unknown.txt] +points=8 +bin=3
} -result {1 1}

test model-3.6 {a repeated key} -body {
    fails_with {model_duplicate_key\.par:17: key ped_1 repeated from line 15} record \
        +params=[case model_duplicate_key] +out=[file join $work duplicate.txt] +points=8 +bin=3
} -result {1 1}

test model-3.7 {a hold capacitance of zero} -body {
    fails_with {model_nonpositive\.par: key c_hold must be positive} record \
        +params=[case model_nonpositive] +out=[file join $work nonpositive.txt] +points=8 +bin=3
} -result {1 1}

test model-3.10 {a recovery time constant of zero} -body {
    fails_with {model_recovery_garbled\.par: keys rec_tau_on and rec_tau_off must be positive} record \
        +params=[case model_recovery_garbled] +out=[file join $work recovery.txt] +points=8 +bin=3
} -result {1 1}

test model-3.11 {a recovery key missing} -body {
    fails_with {model_missing_recovery\.par: key rec_coupling missing} record \
        +params=[case model_missing_recovery] +out=[file join $work missing_recovery.txt] +points=8 +bin=3
} -result {1 1}

test model-3.8 {an overflowing value} -setup {
    set path [file join $work overflow.par]
    set channel [open [case model_linear]]
    set text [read $channel]
    close $channel
    set channel [open $path w]
    puts -nonewline $channel [string map {"ped_0 1e-3" "ped_0 1e999"} $text]
    close $channel
} -body {
    fails_with {overflow\.par:14: value of ped_0 is not a finite number} record \
        +params=$path +out=[file join $work overflow.txt] +points=8 +bin=3
} -result {1 1}

test model-3.9 {record plusargs that are missing or garbled} -body {
    set params +params=[case model_linear]
    set out +out=[file join $work plusargs.txt]
    list [fails_with {\+out is required} record $params +points=8 +bin=3] \
        [fails_with {\+points must be a positive integer, got "12x"} record $params $out +points=12x +bin=3] \
        [fails_with {\+bin=4 is not below half of \+points=8} record $params $out +points=8 +bin=4] \
        [fails_with {\+noise must be 0 or 1, got "2"} record $params $out +points=8 +bin=3 +noise=2] \
        [fails_with {\+seed must be an integer, got "x"} record $params $out +points=8 +bin=3 +seed=x] \
        [fails_with {\+strobe must be a time in seconds, got "3.1us"} record $params $out +points=8 +bin=3 +strobe=3.1us] \
        [fails_with {\+strobe=1e-6 is not in the hold} record $params $out +points=8 +bin=3 +strobe=1e-6]
} -result {{1 1} {1 1} {1 1} {1 1} {1 1} {1 1} {1 1}}

test model-3.12 {a clock that is garbled or does not fit its period} -body {
    set params +params=[case model_linear]
    set out +out=[file join $work clock.txt]
    list [fails_with {\+period must be a time in seconds, got "1us"} record $params $out +points=8 +bin=3 +period=1us] \
        [fails_with {\+track=3e-07 s is not within the \+period=2.5e-07 s} record $params $out +points=8 +bin=3 \
            +period=250e-9 +track=300e-9] \
        [fails_with {\+strobe=3.1e-6 is not in the hold, 3.532e-07 to 1.101e-06 s} record $params $out +points=8 +bin=3 \
            +period=1e-6 +track=250e-9 +strobe=3.1e-6]
} -result {{1 1} {1 1} {1 1}}

# replay driver

proc replay {name params events reads} {
    set out [file join $::work $name.out]
    file delete $out
    lassign [run replay +params=[case $params] +events=$events +reads=$reads +out=$out] status output
    if {$status != 0} {
        error "replay $name ended with status $status: $output"
    }
    set channel [open $out]
    set rows [split [string trim [read $channel]] \n]
    close $channel
    return $rows
}

proc replay_case {name} {
    file join $::cases $name
}

test model-4.1 {a replayed hold decays as its leakage says} -body {
    lassign [replay decay model_decay [replay_case replay.events] [replay_case replay.reads]] first second
    lassign $first t1 p1 n1
    lassign $second t2 p2 n2
    set expected [expr {exp(-1e4 * ($t2 - $t1))}]
    list $t1 $t2 [expr {$p2 < $p1 && $n2 > $n1}] \
        [expr {abs(($p2 - 0.6) / ($p1 - 0.6) / $expected - 1.0) < 1e-5}] \
        [expr {abs(($n2 - 0.6) / ($n1 - 0.6) / $expected - 1.0) < 1e-5}]
} -result {2.510000000e-06 3.510000000e-06 1 1 1}

# p and n swap at the track of clock 6, the last at 250 kS/s; clocks at 1 MS/s follow from
# 28 us, and the p side's drift over each 1 MS/s hold is rec_gain ln(u(end) / u(start)), u
# rising from its on value towards the off rate's 1 / rate from the swap, in seconds,
# whatever the clock
test model-4.2 {the recovery state carries across a change of clock rate in seconds} -setup {
    set events [file join $work rate.events]
    set reads [file join $work rate.reads]
    set channel [open $events w]
    puts $channel "0 0 1.0 0.2"
    for {set k 0} {$k < 7} {incr k} {
        set p [expr {$k < 6 ? 1.0 : 0.2}]
        set n [expr {$k < 6 ? 0.2 : 1.0}]
        if {$k == 6} {
            puts $channel "[expr {$k * 4e-6 - 0.9e-6}] 0 $p $n"
        }
        puts $channel "[expr {$k * 4e-6 + 101e-9}] 1 $p $n"
        puts $channel "[expr {$k * 4e-6 + 2.101e-6}] 0 $p $n"
    }
    set holds {}
    for {set j 0} {$j < 8} {incr j} {
        set base [expr {28e-6 + $j * 1e-6}]
        puts $channel "[expr {$base + 101e-9}] 1 0.2 1.0"
        puts $channel "[expr {$base + 351e-9}] 0 0.2 1.0"
        lappend holds [expr {$base + 0.39e-6}] [expr {$base + 1.05e-6}]
    }
    close $channel
    set channel [open $reads w]
    puts $channel [join $holds \n]
    close $channel
} -body {
    set tau_on 100e-9
    set tau_off 20e-6
    set width 0.02
    set gain 50e-6
    set swap [expr {6 * 4e-6 + 101e-9}]
    set u_on [expr {1.0 / (1.0 / ($tau_on * (1.0 + exp(-0.8 / $width))) + 1.0 / $tau_off)}]
    set rate_off [expr {1.0 / ($tau_on * (1.0 + exp(0.8 / $width))) + 1.0 / $tau_off}]
    set worst 0.0
    set quiet 1
    foreach {first second} [replay rate model_recovery $events $reads] {
        lassign $first a p_a n_a
        lassign $second b p_b n_b
        set u_a [expr {1.0 / $rate_off + ($u_on - 1.0 / $rate_off) * exp(-$rate_off * ($a - $swap))}]
        set u_b [expr {1.0 / $rate_off + ($u_on - 1.0 / $rate_off) * exp(-$rate_off * ($b - $swap))}]
        set expected [expr {$gain * log($u_b / $u_a)}]
        set worst [expr {max($worst, abs(($p_b - $p_a) / $expected - 1.0))}]
        set quiet [expr {$quiet && abs($n_b - $n_a) < 1e-3 * $expected}]
    }
    list [expr {$worst < 0.02 ? "within" : "off by [expr {$worst * 100}] %"}] $quiet
} -result {within 1}

test model-4.3 {replay inputs that are missing or garbled} -body {
    set params +params=[case model_linear]
    set events +events=[replay_case replay.events]
    set reads +reads=[replay_case replay.reads]
    set out +out=[file join $work garbled.out]
    list [fails_with {\+events is required} replay $params $reads $out] \
        [fails_with {\+reads is required} replay $params $events $out] \
        [fails_with {cannot open .*replay_absent\.events} replay $params +events=[replay_case replay_absent.events] \
            $reads $out] \
        [fails_with {replay_clk\.events:3: clk must be 0 or 1, got "2"} replay $params \
            +events=[replay_case replay_clk.events] $reads $out] \
        [fails_with {replay_order\.events:4: time 1.01e-07 s falls below 2.101e-06 s} replay $params \
            +events=[replay_case replay_order.events] $reads $out] \
        [fails_with {replay_short\.events:3: expected time, clk, inp and inn} replay $params \
            +events=[replay_case replay_short.events] $reads $out] \
        [fails_with {replay_order\.reads:3: time 2.5e-06 s does not rise from 2.5e-06 s} replay $params $events \
            +reads=[replay_case replay_order.reads] $out]
} -result {{1 1} {1 1} {1 1} {1 1} {1 1} {1 1} {1 1}}

file delete -force $work
cleanupTests
