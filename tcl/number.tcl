namespace eval number {
    namespace export is_decimal check_all
}

# plain decimal only, because Tcl reads 010 as octal, 0x10 as hex and 1e999 as Inf
proc number::is_decimal {value} {
    if {![regexp {^[-+]?((0|[1-9][0-9]*)(\.[0-9]*)?|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
        return 0
    }
    expr {abs(double($value)) < Inf}
}

# every value of a list a plain decimal, the error naming the first that is not
proc number::check_all {name values} {
    set index 0
    foreach value $values {
        if {![is_decimal $value]} {
            error "$name $index is not a finite number: \"$value\""
        }
        incr index
    }
}
