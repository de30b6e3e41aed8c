# make stalls: clock-edge stalls with and without the edge time points, and the
# figures that the points may move, recorded in runs/stalls.txt

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
source [file join $root tcl stalls.tcl]

set samples 360
set offset_samples 30
if {$argc > 0} {
    lassign $argv samples offset_samples
    foreach count [list $samples $offset_samples] {
        if {![string is integer -strict $count] || $count < 2} {
            puts stderr "usage: tclsh benches/stalls.tcl ?clkgen_samples offset_samples?, each 2 or more"
            exit 1
        }
    }
}
set jobs 3
set folder build/stalls
set record runs/stalls.txt
set sets {with without}
set offset_corners {tt slow fast}
set timing_corners {tt slow fast}
set timings {bot_to_trk_ns trk_to_bot_ns edge_ns}
set typical {function error_lsb run.log startup error_lsb run.log sfdr sfdr_dbc post.log}
set typical_benches {}
foreach {bench figure source} $typical {
    lappend typical_benches $bench
}

set bench stalls
source [file join $root benches script.tcl]

set commit [git rev-parse --short HEAD]
set full_commit [git rev-parse HEAD]
set dirty [expr {[string trim [git status --porcelain --untracked-files=no -- . ":!$record"]] ne ""}]
set date [clock format [clock seconds] -format "%Y-%m-%d %H:%M UTC" -gmt 1]
set started [clock seconds]

# two copies of the committed tree, one with an inert edge_points; both come
# from the commit read at the start, so a commit made during the run changes neither
proc make_tree {name} {
    global folder full_commit
    set tree [file join $folder $name]
    file delete -force $tree
    file mkdir $tree
    if {[catch {exec git archive --format=tar $full_commit | tar -x -C $tree} message]} {
        fail "cannot copy the committed tree into $tree: $message"
    }
    set path [file join $tree benches edges.spice]
    if {[catch {
        set text [stalls::read_file $path]
        set inert [stalls::disable_points $text]
    } message]} {
        fail "$path: $message"
    }
    if {$name eq "without"} {
        set channel [open $path w]
        puts -nonewline $channel $inert
        close $channel
    }
    if {[catch {exec make -C $tree layout >& [file join $tree layout.log]} message]} {
        fail "make layout failed in $tree, see $tree/layout.log"
    }
    return $tree
}

# the project's configuration with a mismatch row on the clkgen bench
proc write_config {tree} {
    global samples
    set path [file join $tree build stalls.toml]
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel "include = \"signoff/thrumboot.toml\""
    puts $channel ""
    puts $channel "\[\[spec\]\]"
    puts $channel "name = \"stalls_clkgen_mismatch\""
    puts $channel "figure = \"clkgen.edge_ns\""
    puts $channel "max = 1"
    puts $channel "unit = \"ns\""
    puts $channel "samples = $samples"
    puts $channel "corners = \[\"slow\"\]"
    puts $channel "reason = \"stall count over mismatch at the corner where clkgen stalled most\""
    puts $channel "stretch = true"
    close $channel
    set here [pwd]
    cd $tree
    set status [catch {exec signoff validate build/stalls.toml 2>@1} message]
    cd $here
    if {$status} {
        fail "$path does not validate: $message"
    }
    return build/stalls.toml
}

# one signoff sim in a tree; a row that fails is expected without the points,
# a configuration or tool error is not
proc sim {tree name config benches args} {
    global jobs
    set out build/stalls/$name
    set command [list signoff sim $config {*}$benches {*}$args -j $jobs --out $out]
    set here [pwd]
    cd $tree
    set begin [clock seconds]
    set status [catch {exec {*}$command 2>@1} output]
    set seconds [expr {[clock seconds] - $begin}]
    cd $here
    file mkdir [file join $tree build stalls]
    set channel [open [file join $tree build stalls $name.out] w]
    puts $channel $output
    close $channel
    if {[regexp -line {^SIGNOFF ERROR.*$} $output line]} {
        fail "[file tail $tree]: $command: $line"
    }
    puts "[file tail $tree]: $name, $seconds s, exit $status"
    return [dict create folder [file join $tree $out spec] seconds $seconds output $output]
}

# read the runs that a set must hold; a run folder that is missing means the
# set did not run
proc read_runs {run bench names figure {source run.log}} {
    set folder [file join [dict get $run folder] $bench]
    set found [dict create]
    foreach name $names {
        set directory [file join $folder $name]
        if {![file isdirectory $directory]} {
            fail "$directory is missing: the set did not run"
        }
        set post ""
        if {$source ne "run.log"} {
            set post [file join $directory $source]
        }
        if {[catch {stalls::read_run [file join $directory run.log] $figure $post} result]} {
            fail $result
        }
        dict set found $name $result
    }
    return $found
}

# seconds from deck to end of log, the mean over a set's runs
proc run_time {run bench names} {
    set total 0
    set count 0
    foreach name $names {
        set directory [file join [dict get $run folder] $bench $name]
        if {[file exists $directory/run.sp] && [file exists $directory/run.log]} {
            incr total [expr {[file mtime $directory/run.log] - [file mtime $directory/run.sp]}]
            incr count
        }
    }
    if {$count == 0} {
        return "?"
    }
    format %.1f [expr {double($total) / $count}]
}

proc values {runs} {
    set found [dict create]
    dict for {name result} $runs {
        if {[dict get $result status] eq "ran"} {
            dict set found $name [dict get $result value]
        }
    }
    return $found
}

proc why {result} {
    if {[dict exists $result at]} {
        return "[dict get $result reason] at [dict get $result at] s"
    }
    dict get $result reason
}

proc shown {result} {
    if {[dict get $result status] eq "ran"} {
        return [dict get $result value]
    }
    return "stopped ([why $result])"
}

# every run of a bench on the core must have simulated the extracted one
proc check_extracted {run bench names} {
    foreach name $names {
        set path [file join [dict get $run folder] $bench $name cells.spice]
        if {![file readable $path]} {
            fail "$path is missing"
        }
        set channel [open $path r]
        set head [read $channel 4000]
        close $channel
        if {![regexp -line {^\* core, extracted} $head]} {
            fail "$path holds no extracted core"
        }
    }
}

set clkgen_names {}
for {set k 1} {$k <= $samples} {incr k} {
    lappend clkgen_names slow_sample_$k
}
set offset_names {}
foreach corner $offset_corners {
    for {set k 1} {$k <= $offset_samples} {incr k} {
        lappend offset_names ${corner}_sample_$k
    }
}

# runs
set results [dict create]
foreach variant $sets {
    set begin [clock seconds]
    set tree [make_tree $variant]
    set config [write_config $tree]
    set mismatch [sim $tree clkgen_mismatch $config clkgen --corner slow --samples $samples]
    set offset [sim $tree offset signoff/thrumboot.toml offset \
        --corner [join $offset_corners ,] --samples $offset_samples]
    set typical_run [sim $tree typical signoff/thrumboot.toml $typical_benches --corner tt]
    set corners [sim $tree clkgen_corners signoff/thrumboot.toml clkgen --corner [join $timing_corners ,]]

    dict set results $variant clkgen [read_runs $mismatch clkgen $clkgen_names edge_ns]
    foreach figure {bot_to_trk_ns trk_to_bot_ns} {
        dict set results $variant clkgen_$figure [read_runs $mismatch clkgen $clkgen_names $figure]
    }
    dict set results $variant offset [read_runs $offset offset $offset_names offset_mv]
    check_extracted $offset offset $offset_names
    foreach bench $typical_benches {
        check_extracted $typical_run $bench tt
    }
    foreach {bench figure source} $typical {
        dict set results $variant $bench [dict get [read_runs $typical_run $bench tt $figure $source] tt]
    }
    foreach figure $timings {
        dict set results $variant timing_$figure [read_runs $corners clkgen $timing_corners $figure]
    }
    dict set results $variant clkgen_seconds [run_time $mismatch clkgen $clkgen_names]
    dict set results $variant offset_seconds [run_time $offset offset $offset_names]
    set netlists "not printed"
    regexp -line {^Not a sign-off\. (.*?); runs} [dict get $offset output] -> netlists
    dict set results $variant netlists $netlists
    dict set results $variant minutes [format %.1f [expr {([clock seconds] - $begin) / 60.0}]]
}

# the three clkgen timings must agree on which runs stopped
foreach variant $sets {
    set stopped [dict get [stalls::tally [dict get $results $variant clkgen]] stopped]
    foreach figure {bot_to_trk_ns trk_to_bot_ns} {
        set other [dict get [stalls::tally [dict get $results $variant clkgen_$figure]] stopped]
        if {[dict keys $other] ne [dict keys $stopped]} {
            fail "$variant: $figure and edge_ns disagree on the stopped clkgen runs"
        }
    }
}

# record
set lines {}
lappend lines "# written by make stalls (benches/stalls.tcl)"
lappend lines "date $date"
lappend lines "commit $commit[expr {$dirty ? ", with uncommitted changes in the tree, which the runs do not see" : ""}]"
lappend lines "netlists: [dict get $results with netlists] (signoff's note); every offset, function, startup"
lappend lines "and sfdr run simulated the core as Magic extracted it from build/layout/core.gds"
lappend lines ""
lappend lines "Both sets run in a copy of the committed tree (git archive $commit) under $folder."
lappend lines "with: as committed. without: benches/edges.spice with the pwl of edge_points made 0, so"
lappend lines "that every edge_points instance adds no time point; nothing else differs."
lappend lines "Commands, in each copy, -j $jobs --out build/stalls/NAME:"
lappend lines "  signoff sim build/stalls.toml clkgen --corner slow --samples $samples   (a stretch row on clkgen.edge_ns with samples = $samples)"
lappend lines "  signoff sim signoff/thrumboot.toml offset --corner [join $offset_corners ,] --samples $offset_samples"
lappend lines "  signoff sim signoff/thrumboot.toml $typical_benches --corner tt"
lappend lines "  signoff sim signoff/thrumboot.toml clkgen --corner [join $timing_corners ,]"
lappend lines "A run stopped if its ngspice log holds \"timestep too small\" or \"simulation(s) aborted\","
lappend lines "ends before quit, or gives no figure or a NaN one."
lappend lines ""

lappend lines "== stalls"
lappend lines [format "%-34s %5s %13s %16s" "" runs "stopped with" "stopped without"]
foreach {key label} [list clkgen "clkgen mismatch, slow" offset "offset mismatch, [join $offset_corners {, }]"] {
    set counts {}
    foreach variant $sets {
        lappend counts [expr {[llength [dict get [stalls::tally [dict get $results $variant $key]] stopped]] / 2}]
    }
    lappend lines [format "%-34s %5d %13d %16d" $label [dict size [dict get $results with $key]] {*}$counts]
}
foreach variant $sets {
    foreach key {clkgen offset} {
        set stopped [dict get [stalls::tally [dict get $results $variant $key]] stopped]
        if {[dict size $stopped] == 0} {
            lappend lines "$variant, $key: none stopped"
            continue
        }
        set named {}
        foreach name [dict keys $stopped] {
            lappend named "$name ([why [dict get $results $variant $key $name]])"
        }
        lappend lines "$variant, $key: [join $named {, }]"
    }
}
lappend lines ""

lappend lines "== figures at tt"
lappend lines [format "%-20s %-32s %-32s %s" figure "with" "without" "move"]
foreach {bench figure source} $typical {
    set with [dict get $results with $bench]
    set without [dict get $results without $bench]
    set move "-"
    if {[dict get $with status] eq "ran" && [dict get $without status] eq "ran"} {
        set move [format %.4g [expr {[dict get $with value] - [dict get $without value]}]]
    }
    lappend lines [format "%-20s %-32s %-32s %s" $bench.$figure [shown $with] [shown $without] $move]
}
lappend lines ""

lappend lines "== offset_mv over the samples that ran, and the largest move of one sample (with - without)"
lappend lines [format "%-6s %-7s %4s %10s %10s %12s" corner set runs mean sigma mean+3sigma]
foreach corner $offset_corners {
    set by_set [dict create]
    foreach variant $sets {
        set picked [dict create]
        dict for {name value} [values [dict get $results $variant offset]] {
            if {[string match ${corner}_sample_* $name]} {
                dict set picked $name $value
            }
        }
        dict set by_set $variant $picked
        if {[catch {stalls::statistics [dict values $picked]} statistic]} {
            fail "offset at $corner, $variant: $statistic"
        }
        lappend lines [format "%-6s %-7s %4d %10.5f %10.5f %12.5f" $corner $variant [dict get $statistic count] \
            [dict get $statistic mean] [dict get $statistic sigma] [dict get $statistic upper]]
    }
    lassign [stalls::largest_move [dict get $by_set without] [dict get $by_set with]] name move
    lappend lines [format "%-6s largest move %.5f mV (%s)" $corner $move $name]
}
lappend lines ""

lappend lines "== clkgen timings in ns, nominal (with, without, move); the deck prints them to 0.01 ns"
lappend lines [format "%-6s %-30s %-30s %-30s" corner {*}$timings]
foreach corner $timing_corners {
    set cells {}
    foreach figure $timings {
        set with [dict get $results with timing_$figure $corner]
        set without [dict get $results without timing_$figure $corner]
        if {[dict get $with status] eq "ran" && [dict get $without status] eq "ran"} {
            set a [dict get $with value]
            set b [dict get $without value]
            lappend cells [format "%s, %s, %.3f" $a $b [expr {$a - $b}]]
        } else {
            lappend cells "[shown $with], [shown $without]"
        }
    }
    lappend lines [format "%-6s %-30s %-30s %-30s" $corner {*}$cells]
}
lappend lines "largest move of one mismatch sample at slow (with - without), over the runs that ran in both:"
foreach {figure key} {bot_to_trk_ns clkgen_bot_to_trk_ns trk_to_bot_ns clkgen_trk_to_bot_ns edge_ns clkgen} {
    lassign [stalls::largest_move [values [dict get $results without $key]] [values [dict get $results with $key]]] name move
    lappend lines [format "  %-14s %.3f ns (%s)" $figure $move $name]
}
lappend lines ""

lappend lines "== time"
foreach variant $sets {
    lappend lines [format "%-8s %s min; mean run %s s for clkgen, %s s for offset, from deck written to log closed" \
        $variant [dict get $results $variant minutes] [dict get $results $variant clkgen_seconds] [dict get $results $variant offset_seconds]]
}
lappend lines [format "total    %.1f min" [expr {([clock seconds] - $started) / 60.0}]]

file mkdir runs
set channel [open $record w]
puts $channel [join $lines \n]
close $channel
puts [join $lines \n]
