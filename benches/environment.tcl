proc fail {message} {
    global bench
    puts stderr "$bench: $message"
    exit 1
}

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
