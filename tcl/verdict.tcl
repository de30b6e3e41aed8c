package require Tcl 8.6

namespace eval verdict {}

# whether signoff's text after "row NAME, " says the row is met: "met: ..." on
# extracted or configured netlists, "met on the schematic: ..." otherwise
proc verdict::met {text} {
    if {[regexp {^met(:| on [^:]+:) } $text]} {
        return 1
    }
    if {[regexp {^(missed|not met|failed)\M} $text]} {
        return 0
    }
    error "unread row verdict \"$text\""
}
