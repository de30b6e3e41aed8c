proc fail {message} {
    global bench
    puts stderr "$bench: $message"
    exit 1
}

proc git {args} {
    if {[catch {exec git {*}$args} output]} {
        fail "git $args: $output"
    }
    return $output
}
