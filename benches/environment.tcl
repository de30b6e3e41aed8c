source [file join [file dirname [file normalize [info script]]] script.tcl]

proc setting {name} {
    global env
    if {![info exists env($name)] || $env($name) eq ""} {
        fail "$name is not set"
    }
    return $env($name)
}

set directory [file normalize [setting SIGNOFF_DIR]]
set header [file normalize [setting SIGNOFF_HEADER]]
set cells [file normalize [setting SIGNOFF_NETLIST]]
set vdd [setting SIGNOFF_VDD]
set kit [file join [setting PDK_ROOT] ihp-sg13g2]

# ngspice reads .spiceinit and writes its tables in the working directory
proc enter_run_folder {} {
    global directory kit env
    file mkdir $directory
    cd $directory
    file copy -force [file join $kit libs.tech ngspice .spiceinit] .spiceinit
    set channel [open .spiceinit a]
    puts $channel "set num_threads=1"
    close $channel
    set env(PDK) ihp-sg13g2
}

# signs of a failed run in an ngspice log, a transient fallback for the
# operating point among them, because it drops the initial conditions
proc check_log {name log} {
    if {![file readable $log]} {
        fail "$name: ngspice left no log"
    }
    set channel [open $log r]
    set text [read $channel]
    close $channel
    foreach pattern {{(?i)^\s*error} {timestep too small} {(?i)simulation\(s\) aborted} {(?i)no such vector}
            {(?i)transient op started}} {
        if {[regexp -line -- $pattern $text line]} {
            fail "$name: ngspice reported \"[string trim $line]\", see $log"
        }
    }
}
