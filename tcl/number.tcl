namespace eval number {
    namespace export is_decimal
}

# plain decimal only, because Tcl reads 010 as octal, 0x10 as hex and 1e999 as Inf
proc number::is_decimal {value} {
    if {![regexp {^[-+]?((0|[1-9][0-9]*)(\.[0-9]*)?|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
        return 0
    }
    expr {abs(double($value)) < Inf}
}
