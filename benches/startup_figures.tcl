# ----------------------------------------------------------------------------
# startup_figures.tcl   reads the start-up bench's log and the power table
# ----------------------------------------------------------------------------

namespace eval startup {
    # Branches of the sizing report's power table that the channel holds
    # today: the bias block and the CSA. The shaper's join it when it lands.
    variable branches {csa_input csa_output bias}
}

proc startup::read_file {path} {
    if {![file readable $path]} {
        error "$path is missing"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# A plain decimal number. Tcl's own test takes nan and inf as numbers, which
# a failed measurement prints.
proc startup::is_number {text} {
    regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text
}

# The one value printed as "name = number"; none, two or a garbled one fail.
proc startup::printed {text name} {
    set values [regexp -all -inline -line "^$name = (\\S+)\\s*\$" $text]
    if {[llength $values] == 0} {
        error "no line '$name = number' in the run's log"
    }
    if {[llength $values] > 2} {
        error "'$name' is printed more than once"
    }
    set value [lindex $values 1]
    if {![startup::is_number $value]} {
        error "'$name' is printed as '$value', not a number"
    }
    return $value
}

# Sum of the branches' currents at tt, in uA, from the power table of the
# sizing report (section 8).
proc startup::active_ua {report} {
    variable branches
    set total 0.0
    foreach branch $branches {
        set rows [regexp -all -inline -line "^\\| $branch \\| (\[^|\]*) \\|" $report]
        if {[llength $rows] != 2} {
            error "the sizing report's power table has no single row '$branch'"
        }
        set value [string trim [lindex $rows 1]]
        if {![startup::is_number $value] || $value <= 0} {
            error "the sizing report gives '$branch' as '$value', not a current"
        }
        set total [expr {$total + $value}]
    }
    return $total
}
