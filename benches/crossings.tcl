# make crossings: the block benches at the corner crossings that CI does not
# run, recorded in runs/crossings.txt

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root

set corners {
    ss_hot       {process ss vdd 1.08 temp 85  res wcs cap wcs hbt wcs}
    ff_hot_low   {process ff vdd 1.08 temp 85  res bcs cap bcs hbt bcs}
    ff_cold_high {process ff vdd 1.32 temp -20 res bcs cap bcs hbt bcs}
    ss_bcs       {process ss vdd 1.08 temp -20 res bcs cap bcs hbt wcs}
    ff_wcs       {process ff vdd 1.32 temp 85  res wcs cap wcs hbt bcs}
}
# each bench with the configuration that holds its rows: clkgen's sampling
# guard is judged in signoff/clkgen.toml, its other rows in signoff/thrumboot.toml
set benches {
    thrumboot clkgen
    clkgen clkgen
    thrumboot bootswitch
    thrumboot function
    thrumboot stress
    thrumboot sfdr
    thrumboot function_1m
    thrumboot sfdr_1m
}
set jobs 3
set folder build/crossings
set record runs/crossings.txt

# ngspice lines that void a run: a stall, or an operating point that failed and
# fell back to a transient one
set trouble {
    {(?i)timestep too small}
    {(?i)transient op started}
    {(?i)gmin stepping failed}
    {(?i)source stepping failed}
    {(?i)simulation\(s\) aborted}
}

set bench crossings
source [file join $root benches script.tcl]
source [file join $root tcl verdict.tcl]

# the configurations: the project's own with the crossings as extra corners
file mkdir $folder
foreach base [lsort -unique [lmap {base bench} $benches {set base}]] {
    set config $folder/$base.toml
    set channel [open $config w]
    puts $channel "include = \"signoff/$base.toml\""
    dict for {name corner} $corners {
        puts $channel ""
        puts $channel "\[\[corner\]\]"
        puts $channel "name = \"$name\""
        dict for {key value} $corner {
            if {[string is double -strict $value]} {
                puts $channel "$key = $value"
            } else {
                puts $channel "$key = \"$value\""
            }
        }
    }
    close $channel
    if {[catch {exec signoff validate $config 2>@1} message]} {
        fail "$config does not validate: $message"
    }
}

# text after each [[table]] header of a configuration, up to the next header
proc tables {path table} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    set found {}
    foreach block [lrange [split [string map [list "\[\[$table\]\]" \x01] $text] \x01] 1 end] {
        lappend found [lindex [split [string map {"\[\[" \x02} $block] \x02] 0]
    }
    return $found
}

# stretch rows gate nothing, so their misses are printed but fail no run
set stretch {}
foreach path [glob signoff/*.toml] {
    foreach block [tables $path spec] {
        if {[regexp -line {^\s*stretch\s*=\s*true} $block] && [regexp -line {^\s*name\s*=\s*"([^"]+)"} $block -> name]} {
            lappend stretch $name
        }
    }
}

# run queue, at most $jobs at once
set queue {}
foreach {base bench} $benches {
    foreach name [dict keys $corners] {
        lappend queue [list $base $bench $name]
    }
}
set running 0
set results [dict create]

proc start {} {
    global queue running jobs folder
    while {$running < $jobs && [llength $queue] > 0} {
        set queue [lassign $queue job]
        lassign $job base bench corner
        set command [list signoff sim $folder/$base.toml $bench --corner $corner -j 1 --out $folder/$base.$bench.$corner]
        set channel [open |[concat $command {2>@1}] r]
        fconfigure $channel -blocking 0
        dict set ::results $job [dict create output "" started [clock seconds]]
        fileevent $channel readable [list collect $channel $job]
        incr running
        puts "started $bench ($base) at $corner"
    }
}

proc collect {channel job} {
    global running
    dict with ::results $job {
        append output [read $channel]
    }
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set status 0
    if {[catch {close $channel} message options]} {
        set status 1
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            set status [lindex $code 2]
        }
    }
    dict set ::results $job status $status
    dict set ::results $job seconds [expr {[clock seconds] - [dict get $::results $job started]}]
    incr running -1
    lassign $job base bench corner
    puts "finished $bench ($base) at $corner, exit $status"
    start
    if {$running == 0} {
        set ::done 1
    }
}

proc logs {directory} {
    set found [glob -nocomplain -types f -directory $directory *.log]
    foreach child [glob -nocomplain -types d -directory $directory *] {
        lappend found {*}[logs $child]
    }
    return $found
}

set commit [git rev-parse --short HEAD]
set dirty [expr {[string trim [git status --porcelain --untracked-files=no -- . ":!$record"]] ne ""}]
set date [clock format [clock seconds] -format "%Y-%m-%d %H:%M UTC" -gmt 1]

start
vwait done

# judge each run by what signoff printed and what ngspice logged
set failures 0
set netlists {}
dict for {job result} $results {
    lassign $job base bench corner
    set output [dict get $result output]
    set figures ""
    set rows {}
    set problems {}
    foreach line [split $output \n] {
        if {[regexp "^$bench $corner: (.*)\$" $line -> list]} {
            set figures $list
        } elseif {[regexp {^row (\S+), (.*)$} $line -> row verdict]} {
            lappend rows $row $verdict
            if {[catch {verdict::met $verdict} met]} {
                lappend problems $met
            } elseif {!$met && $row ni $stretch} {
                lappend problems "row $row not met"
            }
        } elseif {[regexp {^Not a sign-off\. (.*?);} $line -> netlist]} {
            lappend netlists $netlist
        } elseif {[regexp {^SIGNOFF ERROR: (.*)$} $line -> error]} {
            lappend problems $error
        }
    }
    if {[dict get $result status] != 0 && [llength $problems] == 0} {
        lappend problems "signoff sim exited with [dict get $result status]"
    }
    if {[llength $rows] == 0} {
        lappend problems "no row was judged"
    }
    foreach log [logs $folder/$base.$bench.$corner] {
        set channel [open $log]
        set text [read $channel]
        close $channel
        foreach pattern $trouble {
            if {[regexp -line -- $pattern $text line]} {
                lappend problems "[file tail [file dirname $log]]/[file tail $log]: [string trim $line]"
            }
        }
    }
    dict set results $job figures $figures
    dict set results $job rows $rows
    dict set results $job problems $problems
    if {[llength $problems] > 0} {
        incr failures
    }
}
set netlists [lsort -unique $netlists]

# blocks that the configuration lists with a layout
set drawn {}
foreach block [tables signoff/thrumboot.toml cell] {
    if {[regexp -line {^\s*name\s*=\s*"([^"]+)"} $block -> cell] && [regexp -line {^\s*layout\s*=\s*"([^"]+)"} $block -> path]} {
        lappend drawn "$cell ($path)"
    }
}

# record
set channel [open $record w]
puts $channel "# written by make crossings (benches/crossings.tcl)"
puts $channel "date $date"
puts $channel "commit $commit[expr {$dirty ? ", with uncommitted changes in the tree" : ""}]"
puts $channel "netlists: [join $netlists {; }]"
if {[llength $drawn] > 0} {
    puts $channel "extracted from their layout: [join $drawn {, }]; every other block is a schematic"
} else {
    puts $channel "every run is on the schematic, because no block has a layout key"
}
puts $channel ""
puts $channel [format "%-13s %-7s %-5s %-5s %-9s %-4s" corner process vdd temp passives hbt]
dict for {name corner} $corners {
    puts $channel [format "%-13s %-7s %-5s %-5s %-9s %-4s" $name [dict get $corner process] \
        [dict get $corner vdd] [dict get $corner temp] [dict get $corner res]/[dict get $corner cap] \
        [dict get $corner hbt]]
}
foreach {base bench} $benches {
    puts $channel ""
    puts $channel "== $bench (signoff/$base.toml)"
    dict for {name corner} $corners {
        set result [dict get $results [list $base $bench $name]]
        set verdict [expr {[llength [dict get $result problems]] == 0 ? "pass" : "FAIL"}]
        puts $channel "$name: $verdict, [dict get $result seconds] s"
        puts $channel "  figures: [dict get $result figures]"
        foreach {row text} [dict get $result rows] {
            puts $channel "  row $row, $text"
        }
        foreach problem [dict get $result problems] {
            puts $channel "  failure: $problem"
        }
    }
}
puts $channel ""
puts $channel "$failures of [dict size $results] runs failed"
close $channel

puts "$failures of [dict size $results] runs failed, recorded in $record"
exit [expr {$failures > 0}]
