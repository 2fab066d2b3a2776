# ----------------------------------------------------------------------------
# figures.tcl   reads "name = number" figures from simulator output
# ----------------------------------------------------------------------------

namespace eval tests {}

# The one value printed under a name. A missing name, a name printed twice
# and a value that is not a plain decimal number (nan, inf, 1.2.3, an empty
# value) are errors, never a zero.
proc tests::figure {text name} {
    set values {}
    foreach line [split $text "\n"] {
        if {[regexp {^\s*([^\s=]+)\s*=\s*(.*?)\s*$} $line -> key value] && $key eq $name} {
            lappend values $value
        }
    }
    if {![llength $values]} {
        return -code error -errorcode {TESTS FIGURE missing} "figure $name: not printed"
    }
    if {[llength $values] > 1} {
        return -code error -errorcode {TESTS FIGURE repeated} \
            "figure $name: printed [llength $values] times"
    }
    set value [lindex $values 0]
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
        return -code error -errorcode {TESTS FIGURE garbled} \
            "figure $name: '$value' is not a number"
    }
    return [expr {double($value)}]
}
