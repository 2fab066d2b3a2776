# ----------------------------------------------------------------------------
# linearity.tcl   charge gain and nonlinearity of a charge sweep
# ----------------------------------------------------------------------------

namespace eval linearity {
    variable q        1.602176634e-19
    variable pair_ev  3.62
    variable energies {0.5 1 2 6 10 20 40 60}
}

proc linearity::fail {message} {
    return -code error -errorcode {LINEARITY} "linearity: $message"
}

# The charge that the bench delivered for each energy, in coulombs, from
# its lines 'charge_E = value', E in keV with p for the point. Each must be
# printed once, as a number above zero.
proc linearity::charges {text} {
    variable energies
    set result {}
    foreach energy $energies {
        set name charge_[string map {. p} $energy]
        set values [regexp -all -inline -line "^${name}\\s*=\\s*(\\S+)" $text]
        if {[llength $values] != 2} {
            fail "$name is printed [expr {[llength $values] / 2}] times, not once"
        }
        set value [lindex $values 1]
        if {![string is double -strict $value] || $value <= 0} {
            fail "$name is '$value', not a charge above zero"
        }
        lappend result $value
    }
    return $result
}

# Gain at 6 keV, in delivered over input charges, and the largest distance
# of any point from the least-squares line through all, in % of the
# greatest point.
proc linearity::figures {delivered} {
    variable q
    variable pair_ev
    variable energies
    if {[llength $delivered] != [llength $energies]} {
        fail "expected [llength $energies] charges, got [llength $delivered]"
    }
    set xs [lmap energy $energies {expr {$energy * 1000 / $pair_ev * $q}}]
    set n  [llength $xs]
    set sx 0.0; set sy 0.0; set sxx 0.0; set sxy 0.0
    foreach x $xs y $delivered {
        set sx  [expr {$sx + $x}]
        set sy  [expr {$sy + $y}]
        set sxx [expr {$sxx + $x * $x}]
        set sxy [expr {$sxy + $x * $y}]
    }
    set slope  [expr {($n * $sxy - $sx * $sy) / ($n * $sxx - $sx * $sx)}]
    set offset [expr {($sy - $slope * $sx) / $n}]
    set deviations [lmap x $xs y $delivered {expr {abs($y - ($slope * $x + $offset))}}]
    set top [tcl::mathfunc::max {*}$delivered]
    set gain [expr {[lindex $delivered [lsearch $energies 6]] / [lindex $xs [lsearch $energies 6]]}]
    return [list [format "charge_gain = %.5f" $gain] \
        [format "inl_pct = %.5f" [expr {100 * [tcl::mathfunc::max {*}$deviations] / $top}]]]
}

# ============================================================================
# Main
# ============================================================================

proc linearity::main {folder} {
    set path [file join $folder run.log]
    if {![file readable $path]} {
        fail "$path is missing"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    puts [join [figures [charges $text]] "\n"]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}]
    if {[llength $argv] == 1} {
        set folder [lindex $argv 0]
    }
    if {[catch {linearity::main $folder} message]} {
        puts stderr $message
        exit 1
    }
}
