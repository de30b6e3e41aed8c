package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root tcl dft.tcl]

proc record {name} {
    dft::read_record [file join $::cases $name.txt]
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc sine {length bin amplitude} {
    set pi [expr {acos(-1.0)}]
    set samples {}
    for {set i 0} {$i < $length} {incr i} {
        lappend samples [expr {$amplitude * sin(2.0 * $pi * $bin * $i / $length + 0.7)}]
    }
    return $samples
}

proc run_post {directory} {
    set script [file join $::root benches sfdr_post.tcl]
    set status [catch {
        exec env SIGNOFF_DIR=$directory [info nameofexecutable] $script 2>@1
    } output]
    list $status $output
}

# known answers

test dft-1.1 {third harmonic at -70 dBc is recovered within 0.1 dB} -body {
    set result [dft::analyze [record dft_h3_70] 128 61]
    list [near [dict get $result sfdr_dbc] 70.0 0.1] \
        [near [dict get $result thd_db] 70.0 0.1] \
        [near [dict get $result sndr_db] 70.0 0.1] \
        [dict get $result fundamental_bin] [dict get $result spur_bin]
} -result {1 1 1 61 55}

test dft-1.2 {third harmonic with its sign swapped gives the same answer} -body {
    set upright [dft::analyze [record dft_h3_70] 128 61]
    set inverted [dft::analyze [record dft_h3_70_inverted] 128 61]
    list [near [dict get $inverted sfdr_dbc] [dict get $upright sfdr_dbc] 0.01] \
        [near [dict get $inverted sfdr_dbc] 70.0 0.1] \
        [dict get $inverted spur_bin]
} -result {1 1 55}

test dft-1.3 {a spur at -64 dBc does not read as -70 dBc} -body {
    set result [dft::analyze [record dft_h3_64] 128 61]
    list [near [dict get $result sfdr_dbc] 64.0 0.1] [near [dict get $result thd_db] 64.0 0.1]
} -result {1 1}

test dft-1.4 {harmonics 2 to 9 fold into the first Nyquist zone} -body {
    dict get [dft::analyze [record dft_h3_70] 128 61] harmonic_bins
} -result {6 55 12 49 18 43 24 37}

test dft-1.5 {relative spectrum puts the fundamental at 0 dB and the harmonic at -70 dB} -body {
    set levels [dft::relative [record dft_h3_70] 128 61]
    list [llength $levels] [near [lindex $levels 60] 0.0 1e-9] [near [lindex $levels 54] -70.0 0.1] \
        [expr {[lindex $levels 40] < -200.0}]
} -result {64 1 1 1}

test dft-1.6 {relative spectrum of a -64 dBc spur does not read as -70 dB} -body {
    near [lindex [dft::relative [record dft_h3_64] 128 61] 54] -64.0 0.1
} -result 1

test dft-1.7 {relative spectrum of a truncated record fails} -body {
    dft::relative [record dft_truncated] 128 61
} -returnCodes error -match glob -result {record holds * samples, expected exactly 128}

# worst spur in both orders

test dft-2.1 {larger spur below the harmonic is picked} -body {
    set result [dft::analyze [record dft_spurs_low_first] 128 61]
    list [dict get $result spur_bin] [near [dict get $result sfdr_dbc] 72.0 0.1] \
        [near [dict get $result thd_db] 78.0 0.1] [near [dict get $result sndr_db] 71.03 0.05]
} -result {20 1 1 1}

test dft-2.2 {larger spur on the harmonic is picked} -body {
    set result [dft::analyze [record dft_spurs_high_first] 128 61]
    list [dict get $result spur_bin] [near [dict get $result sfdr_dbc] 72.0 0.1] \
        [near [dict get $result thd_db] 72.0 0.1] [near [dict get $result sndr_db] 71.03 0.05]
} -result {55 1 1 1}

# transforms

test dft-3.1 {radix-2 and direct transforms agree} -body {
    set samples [record dft_spurs_low_first]
    lassign [dft::fft $samples] fast_re fast_im
    lassign [dft::direct $samples] slow_re slow_im
    set worst 0.0
    foreach a $fast_re b $slow_re c $fast_im d $slow_im {
        set worst [expr {max($worst, abs($a - $b), abs($c - $d))}]
    }
    expr {$worst < 1e-9}
} -result 1

test dft-3.2 {a record whose length is not a power of two uses the direct transform} -body {
    set samples [sine 100 31 0.5]
    set pi [expr {acos(-1.0)}]
    set index 0
    foreach value $samples {
        lset samples $index [expr {$value + 0.5e-3 * cos(2.0 * $pi * 7 * $index / 100)}]
        incr index
    }
    set result [dft::analyze $samples 100 31]
    list [dict get $result spur_bin] [near [dict get $result sfdr_dbc] 60.0 0.1]
} -result {7 1}

test dft-3.3 {a 4096-point record} -body {
    set samples [sine 4096 1021 0.8]
    set pi [expr {acos(-1.0)}]
    set index 0
    foreach value $samples {
        lset samples $index [expr {$value + 0.8e-4 * sin(2.0 * $pi * 2 * 1021 * $index / 4096)}]
        incr index
    }
    set result [dft::analyze $samples 4096 1021]
    list [dict get $result spur_bin] [near [dict get $result sfdr_dbc] 80.0 0.1]
} -result {2042 1}

test dft-3.4 {the Nyquist bin is counted once} -body {
    set samples [sine 64 5 1.0]
    set index 0
    foreach value $samples {
        lset samples $index [expr {$value + ($index % 2 ? -1e-3 : 1e-3)}]
        incr index
    }
    set result [dft::analyze $samples 64 5]
    list [dict get $result spur_bin] [near [dict get $result sfdr_dbc] 57.0 0.1]
} -result {32 1}

# bad records

test dft-4.1 {a truncated record fails} -body {
    dft::analyze [record dft_truncated] 128 61
} -returnCodes error -result {record holds 127 samples, expected exactly 128}

test dft-4.2 {an overlong record fails} -body {
    dft::analyze [concat [record dft_h3_70] 0.1] 128 61
} -returnCodes error -result {record holds 129 samples, expected exactly 128}

test dft-4.3 {a non-numeric sample fails} -body {
    set samples [record dft_h3_70]
    lset samples 17 0.1x
    dft::analyze $samples 128 61
} -returnCodes error -result {sample 17 is not a finite number: "0.1x"}

test dft-4.4 {a NaN sample fails} -body {
    set samples [record dft_h3_70]
    lset samples 3 nan
    dft::analyze $samples 128 61
} -returnCodes error -match glob -result {sample 3 is not a finite number*}

test dft-4.5 {a fundamental bin outside the first zone fails} -body {
    dft::analyze [record dft_h3_70] 128 64
} -returnCodes error -match glob -result {fundamental bin must lie in 1..63*}

test dft-4.6 {a constant record has no fundamental} -body {
    dft::analyze [lrepeat 128 0.25] 128 61
} -returnCodes error -result {no power in the fundamental bin 61}

test dft-4.7 {a missing record file fails} -body {
    dft::read_record [file join $::cases no_such_record.txt]
} -returnCodes error -match glob -result {cannot read record file *no_such_record.txt}

test dft-4.8 {a garbled line fails with its line number} -setup {
    set path [makeFile "0.1\n0.2 0.3\n" garbled.txt]
} -body {
    dft::read_record $path
} -cleanup {
    removeFile garbled.txt
} -returnCodes error -match glob -result {*garbled.txt:2: not a single finite number: "0.2 0.3"}

test dft-4.9 {an empty record file fails} -setup {
    set path [makeFile "" empty.txt]
} -body {
    dft::read_record $path
} -cleanup {
    removeFile empty.txt
} -returnCodes error -match glob -result {*empty.txt holds no samples}

test dft-4.10 {a fundamental bin sharing a factor with the record length fails} -body {
    dft::analyze [sine 128 32 0.8] 128 32
} -returnCodes error -result {fundamental bin 32 shares a factor with the record length 128, so harmonics fold onto each other}

test dft-4.11 {an overflowed sample fails} -body {
    set samples [record dft_h3_70]
    lset samples 9 1e999
    dft::analyze $samples 128 61
} -returnCodes error -result {sample 9 is not a finite number: "1e999"}

test dft-4.12 {a sample with a leading zero fails rather than reading as octal} -setup {
    set path [makeFile "0.1\n010\n" octal.txt]
} -body {
    dft::read_record $path
} -cleanup {
    removeFile octal.txt
} -returnCodes error -match glob -result {*octal.txt:2: not a single finite number: "010"}

# post script of the sfdr bench

test post-1.1 {a good record prints the three figures} -setup {
    set directory [makeDirectory post_good]
    file copy -force [file join $::cases dft_spurs_low_first.txt] [file join $directory held.txt]
} -body {
    lassign [run_post $directory] status output
    list $status [regexp -line {^sfdr_dbc = 72\.000$} $output] \
        [regexp -line {^sndr_db = 71\.027$} $output] [regexp -line {^thd_db = 78\.000$} $output]
} -cleanup {
    removeDirectory post_good
} -result {0 1 1 1}

test post-1.2 {a missing record fails and prints no figure} -setup {
    set directory [makeDirectory post_missing]
} -body {
    lassign [run_post $directory] status output
    list $status [regexp {sfdr_dbc|sndr_db|thd_db} $output] [regexp {cannot read} $output]
} -cleanup {
    removeDirectory post_missing
} -result {1 0 1}

test post-1.3 {a short record fails and prints no figure} -setup {
    set directory [makeDirectory post_short]
    file copy -force [file join $::cases dft_truncated.txt] [file join $directory held.txt]
} -body {
    lassign [run_post $directory] status output
    list $status [regexp {sfdr_dbc|sndr_db|thd_db} $output] [regexp {127 samples} $output]
} -cleanup {
    removeDirectory post_short
} -result {1 0 1}

test post-1.4 {a garbled record fails and prints no figure} -setup {
    set directory [makeDirectory post_garbled]
    set samples [record dft_h3_70]
    lset samples 40 "Error: no such vector"
    set channel [open [file join $directory held.txt] w]
    puts $channel [join $samples \n]
    close $channel
} -body {
    lassign [run_post $directory] status output
    list $status [regexp {sfdr_dbc|sndr_db|thd_db} $output] [regexp {held.txt:41:} $output]
} -cleanup {
    removeDirectory post_garbled
} -result {1 0 1}

cleanupTests
