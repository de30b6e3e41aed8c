# make converge: sfdr and function at tt, as signed off and with reltol, the
# output step and the spacing of the edge time points cut tenfold, recorded in
# runs/converge.txt

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
source [file join $root tcl stalls.tcl]

proc figures {text bench} {
    set found {}
    foreach line [split $text \n] {
        if {[regexp "^$bench tt: (.*)\$" $line -> list]} {
            foreach pair [split $list ,] {
                if {[regexp {^\s*(\w+)=(\S+)\s*$} $pair -> name value]} {
                    dict set found $name $value
                }
            }
        }
    }
    return $found
}

proc run_log_figures {log} {
    set found {}
    set channel [open $log]
    foreach line [split [read $channel] \n] {
        if {[regexp {^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$} $line -> name value]} {
            dict set found $name $value
        }
    }
    close $channel
    return $found
}

# tighter copy of a signoff run folder
proc tighten {bench} {
    set source build/converge/signed_off.$bench/spec/$bench/tt
    set target build/converge/$bench
    file delete -force $target
    file mkdir [file dirname $target]
    file copy $source $target
    set channel [open $target/run.sp]
    set deck [read $channel]
    close $channel
    if {![regsub {reltol=1e-4} $deck {reltol=1e-5 trtol=0.7} deck]} {
        error "converge: no reltol=1e-4 in the $bench deck"
    }
    if {![regexp {\ntran (\S+) (\S+)} $deck -> step stop]} {
        error "converge: no tran line in the $bench deck"
    }
    set finer [expr {[string map {n e-9 u e-6} $step] / 10.0}]
    regsub {\ntran \S+ } $deck "\ntran $finer " deck
    if {[catch {stalls::denser_points $deck 10} deck]} {
        error "converge: the $bench deck: $deck"
    }
    set channel [open $target/run.sp w]
    puts -nonewline $channel $deck
    close $channel

    set init [open $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit]
    set lines [read $init]
    close $init
    set channel [open $target/.spiceinit w]
    puts $channel $lines
    puts $channel "set num_threads=1"
    close $channel
    set ::env(PDK) ihp-sg13g2
    set here [pwd]
    cd $target
    set status [catch {exec ngspice -b run.sp > run.log 2>@1} message]
    cd $here
    if {$status} {
        error "converge: the tighter $bench run failed: $message"
    }
    return $target
}

set commit [exec git rev-parse --short HEAD]
set dirty [expr {[string trim [exec git status --porcelain --untracked-files=no -- . ":!runs/converge.txt"]] ne ""}]
set date [clock format [clock seconds] -format "%Y-%m-%d %H:%M UTC" -gmt 1]
set netlists "not printed"
set core extracted

set record {}
set moved_too_far 0
foreach {bench figure bound} {function error_lsb 0.1 sfdr sfdr_dbc 0.5} {
    set output [exec signoff sim signoff/thrumboot.toml $bench --corner tt -j 1 \
        --out build/converge/signed_off.$bench 2>@1]
    regexp -line {^Not a sign-off\. (.*?); runs} $output -> netlists
    set cells [stalls::read_file build/converge/signed_off.$bench/spec/$bench/tt/cells.spice]
    if {![regexp -line {^\* core, extracted} $cells]} {
        set core schematic
    }
    set base [figures $output $bench]
    if {![dict exists $base $figure]} {
        error "converge: signoff sim $bench gave no $figure"
    }
    set folder [tighten $bench]
    if {$bench eq "sfdr"} {
        set env(SIGNOFF_DIR) [file normalize $folder]
        set tight [run_log_figures [file normalize $folder/run.log]]
        set post [exec tclsh benches/sfdr_post.tcl]
        foreach line [split $post \n] {
            if {[regexp {^\s*(\w+)\s*=\s*(\S+)} $line -> name value]} {
                dict set tight $name $value
            }
        }
    } else {
        set tight [run_log_figures $folder/run.log]
    }
    if {![dict exists $tight $figure]} {
        error "converge: the tighter $bench run gave no $figure"
    }
    set a [dict get $base $figure]
    set b [dict get $tight $figure]
    set moved [expr {$b - $a}]
    if {abs($moved) < $bound} {
        set verdict "within $bound"
    } else {
        set verdict "NOT within $bound"
        set moved_too_far 1
    }
    lappend record [format "%-9s %-10s signed-off %10.4f  tight %10.4f  moved %8.4f  %s" \
        $bench $figure $a $b $moved $verdict]
}

file mkdir runs
set channel [open runs/converge.txt w]
puts $channel "# written by make converge (benches/converge.tcl) at tt"
puts $channel "# date $date"
puts $channel "# commit $commit[expr {$dirty ? ", with uncommitted changes in the tree" : ""}]"
puts $channel "# netlists: $netlists (signoff's note); core: $core"
puts $channel "# tight: reltol 1e-5, trtol 0.7, output step and edge point spacing a tenth; limits 0.1 LSB and 0.5 dB"
foreach line $record {
    puts $channel $line
    puts $line
}
close $channel
exit $moved_too_far
