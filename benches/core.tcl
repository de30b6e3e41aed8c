set root [file dirname [file dirname [file normalize [info script]]]]

set bench core
source [file join $root benches environment.tcl]

set load [file join $root benches comparator.spice]
set coupling [file join $root tcl coupling.tcl]
if {![string is double -strict $vdd] || $vdd <= 0} {
    fail "SIGNOFF_VDD is not a supply voltage: \"$vdd\""
}
set points [file join $root benches edges.spice]
foreach path [list $header $cells $load $points $coupling [file join $kit libs.tech ngspice .spiceinit]] {
    if {![file readable $path]} {
        fail "cannot read $path"
    }
}

# phase timing from the clock generator bench at each corner, with the core as its load (ns)
# bot falling to trk falling, trk falling to bot rising, 10-90% edge
set phases {
    tt {2.1 4.1 0.6}
    ss {3.1 6.4 0.8}
    ff {1.6 2.9 0.5}
}
set process [setting SIGNOFF_PROCESS]
if {![dict exists $phases $process]} {
    fail "no phase timing for process $process"
}
lassign [dict get $phases $process] bot_lead bot_lag edge
set bot_lead [expr {$bot_lead*1e-9}]
set bot_lag [expr {$bot_lag*1e-9}]
set ramp [expr {$edge*1e-9/0.8}]
set period 4e-6
set track 2e-6
set start 0.1e-6
set phase_ohms 300

# differential inputs about 0.6 V, two warm-up clocks at mid-scale first
set warmup 2
set levels {0.8 -0.8 0.8 -0.8 0.3 -0.5}
set lsb [expr {1.6/1024}]

proc pwl {points} {
    set text "pwl("
    foreach {time value} $points {
        append text [format "%.6e %s " $time $value]
    }
    return "[string trim $text])"
}

set clocks [expr {$warmup + [llength $levels]}]
set trk [list 0 0]
set bot [list 0 0 10e-9 "{vdd}"]
for {set k 0} {$k < $clocks} {incr k} {
    set rise [expr {$start + $k*$period}]
    set sample [expr {$rise + $track}]
    set fall [expr {$sample + $bot_lead}]
    set restore [expr {$fall + $bot_lag}]
    lappend trk $rise 0 [expr {$rise + $ramp}] "{vdd}" $fall "{vdd}" [expr {$fall + $ramp}] 0
    lappend bot $sample "{vdd}" [expr {$sample + $ramp}] 0 $restore 0 [expr {$restore + $ramp}] "{vdd}"
}

# each level is set in the middle of the hold before its track
set inp [list 0 0.6]
set inn [list 0 0.6]
set stop [expr {$start + $clocks*$period}]
set strobes {}
set k $warmup
foreach level $levels {
    set change [expr {$start + ($k - 1)*$period + $track + $period/4.0}]
    set previous_p [lindex $inp end]
    set previous_n [lindex $inn end]
    set plus [format %.4f [expr {0.6 + $level/2.0}]]
    set minus [format %.4f [expr {0.6 - $level/2.0}]]
    lappend inp $change $previous_p [expr {$change + 2e-9}] $plus
    lappend inn $change $previous_n [expr {$change + 2e-9}] $minus
    set sample [expr {$start + $k*$period + $track}]
    lappend strobes $sample [expr {$start + ($k + 1)*$period - 10e-9}] $level
    incr k
}

set deck [file join $directory core.sp]
file mkdir $directory
set channel [open $deck w]
puts $channel "thrumboot core: held error with real phase edges"
puts $channel ".include $header"
puts $channel ".include $cells"
puts $channel ".include $load"
puts $channel ""
puts $channel "xcore vdd 0 trk bot inp inn outp outn core"
puts $channel "xcmp vddc 0 outp outn ibias comparator"
puts $channel ""
puts $channel "vdd vdd 0 pwl(0 0 10n {vdd})"
puts $channel "evddc vddc 0 vdd 0 {1.2/vdd}"
puts $channel "gbias vddc ibias vdd 0 {2u/vdd}"
puts $channel "vtrk trks 0 [pwl $trk]"
puts $channel "vbot bots 0 [pwl $bot]"
puts $channel "rtrk trks trk $phase_ohms"
puts $channel "rbot bots bot $phase_ohms"
puts $channel "vinp inps 0 [pwl $inp]"
puts $channel "vinn inns 0 [pwl $inn]"
puts $channel "rinp inps inp 500"
puts $channel "rinn inns inn 500"
puts $channel ""
puts $channel "* trk rise, bot fall, trk fall and bot rise repeat every period"
puts $channel ".include $points"
foreach {name time} [list trk_rise $start bot_fall [expr {$start + $track}] \
        trk_fall [expr {$start + $track + $bot_lead}] bot_rise [expr {$start + $track + $bot_lead + $bot_lag}]] {
    puts $channel [format "x%s_points edge_points delay=%.6e period=%.6e" $name $time $period]
}
puts $channel ""
puts $channel ".control"
puts $channel "save v(inps) v(inns) v(outp) v(outn) v(trk) v(bot)"
puts $channel "tran 20n [format %.6e $stop] uic"
puts $channel "set wr_singlescale"
puts $channel "option numdgt=7"
puts $channel "let differential = v(inps) - v(inns)"
puts $channel "let hold = v(outp) - v(outn)"
set index 0
foreach {sample strobe level} $strobes {
    puts $channel "let input = 1e9"
    puts $channel "let held = 1e9"
    puts $channel "meas tran input find differential at=[format %.6e $sample]"
    puts $channel "meas tran held find hold at=[format %.6e $strobe]"
    puts $channel "echo \"sample $index \$&input \$&held\""
    incr index
}
puts $channel "wrdata core.txt v(trk) v(bot) v(outp) v(outn) v(inps) v(inns)"
puts $channel "quit 0"
puts $channel ".endc"
puts $channel ".end"
close $channel

enter_run_folder

if {[catch {exec ngspice -b core.sp 2>@1} output]} {
    puts $output
    fail "ngspice failed"
}
set channel [open core.log w]
puts $channel $output
close $channel

# every sample must be measured, a failed measure keeps its placeholder
set worst -1
set count 0
foreach line [split $output \n] {
    if {![regexp {^sample ([0-9]+) (\S+) (\S+)$} $line -> index input held]} {
        continue
    }
    if {![string is double -strict $input] || ![string is double -strict $held]
        || abs($input) > 10 || abs($held) > 10} {
        fail "sample $index was not measured"
    }
    set error [expr {abs($held - $input)/$lsb}]
    puts [format "sample %d: input %.5f V, held %.5f V, error %.3f LSB" $index $input $held $error]
    set worst [expr {max($worst, $error)}]
    incr count
}
if {$count != [llength $levels]} {
    fail "$count of [llength $levels] samples measured"
}
puts [format "error_lsb = %.4f" $worst]

# coupling from the switch nets onto the hold nodes, from the same netlist
# a schematic core still holds its bootswitch instances and has no wiring
set channel [open $cells r]
set text [read $channel]
close $channel
if {[regexp -line -nocase {^\s*x\S*(\s+\S+){5}\s+bootswitch\s*$} $text]} {
    puts "coupling: not measured, $cells is the schematic"
    exit 0
}
if {[catch {exec tclsh $coupling $cells 2>@1} figures]} {
    puts $figures
    fail "the coupling script failed on $cells"
}
puts $figures
