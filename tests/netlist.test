# ----------------------------------------------------------------------------
# netlist.test   mirror and ring netlists against their parameters
# ----------------------------------------------------------------------------
# Runs inside Magic, through support/magic_suite.tcl.

source [file join [file dirname [info script]] support common.tcl]
source [file join [file dirname [info script]] support layout.tcl]
set tiles::build [file join $tests::run build]

# ============================================================================
# Helpers
# ============================================================================

# Element lines of a built cell's own subcircuit.
proc cell_lines {name} {
    set spice [tests::read_text [file join $tiles::build spice $name.spice]]
    return [dict get [tests::subcircuits $spice] $name lines]
}

# Element lines that instance the leaf's kit device.
proc device_lines {name leaf} {
    set device [dict get $leaf::table $leaf device]
    set found {}
    foreach line [cell_lines $name] {
        if {[string match -nocase x* $line] && [lindex $line 5] eq $device} {
            lappend found $line
        }
    }
    return $found
}

# Value of NAME=VALUE on a line, case-insensitive, or "" when absent.
proc line_parameter {line name} {
    foreach word $line {
        if {[regexp -nocase "^$name=(.*)\$" $word -> value]} {
            return $value
        }
    }
    return ""
}

# ============================================================================
# Mirrors
# ============================================================================
# Each case runs on three mirrors: an nfet 1:4, a pfet 4:16 and an nfet
# mirror of three devices.

set mirrors {
    netlist_n_1_4    nfet_m  {1 4}
    netlist_p_4_16   pfet_m  {4 16}
    netlist_n_2_3_4  nfet_m  {2 3 4}
}
foreach {name leaf ratio} $mirrors {
    tiles::mirror $name -leaf $leaf -ratio $ratio
}

foreach {name leaf ratio} $mirrors {
    set label [string map {_ -} [string range $name 8 end]]

    test netlist-device-count-$label "$name has one kit device line a unit and a dummy at each end" -body {
        llength [device_lines $name $leaf]
    } -result [expr {[tcl::mathop::+ {*}$ratio] + 2}]

    test netlist-width-length-$label "every device line of $name carries the leaf's W and L" -body {
        set wrong {}
        foreach line [device_lines $name $leaf] {
            set w [line_parameter $line W]
            set l [line_parameter $line L]
            if {![string is double -strict $w] || ![string is double -strict $l]
                    || $w != [dict get $leaf::table $leaf w]
                    || $l != [dict get $leaf::table $leaf l]} {
                lappend wrong $line
            }
        }
        set wrong
    } -result {}

    test netlist-dummies-tied-$label "the two dummies of $name, at the ends, tie drain, gate and source to S" -body {
        set tied {}
        set place 0
        foreach line [device_lines $name $leaf] {
            if {[lrange $line 1 4] eq {S S S B}} {
                lappend tied $place
            }
            incr place
        }
        set tied
    } -result [list 0 [expr {[tcl::mathop::+ {*}$ratio] + 1}]]

    test netlist-drain-counts-$label "each drain of $name is on as many device lines as its ratio says" -body {
        set counts {}
        for {set device 1} {$device <= [llength $ratio]} {incr device} {
            set count 0
            foreach line [device_lines $name $leaf] {
                if {"D$device" in [lrange $line 1 4]} {
                    incr count
                }
            }
            lappend counts $count
        }
        set counts
    } -result $ratio

    test netlist-active-units-$label "every unit of $name that is no dummy has gate G, source S and body B" -body {
        set wrong {}
        foreach line [device_lines $name $leaf] {
            if {[lrange $line 1 3] ne {S S S} && [lrange $line 2 4] ne {G S B}} {
                lappend wrong $line
            }
        }
        set wrong
    } -result {}

    test netlist-no-multiplier-$label "no line of $name carries m=" -body {
        set text [tests::read_text [file join $tiles::build spice $name.spice]]
        lsearch -all -inline -regexp [split $text "\n"] {(?i)(^|\s)m\s*=}
    } -result {}
}

# ============================================================================
# Ring around a mirror
# ============================================================================

tiles::ring netlist_ring -around netlist_n_1_4 -kind psub

test netlist-ring-subcircuits {the ring's netlist holds the wrapped cell's subcircuit and its own} -body {
    set spice [tests::read_text [file join $tiles::build spice netlist_ring.spice]]
    lsort [dict keys [tests::subcircuits $spice]]
} -result {netlist_n_1_4 netlist_ring}

test netlist-ring-wrapped-copy {the wrapped cell's subcircuit in the ring's netlist is the mirror's own} -body {
    set ring [tests::subcircuits [tests::read_text [file join $tiles::build spice netlist_ring.spice]]]
    set core [tests::subcircuits [tests::read_text [file join $tiles::build spice netlist_n_1_4.spice]]]
    expr {[dict get $ring netlist_n_1_4 text] eq [dict get $core netlist_n_1_4 text]}
} -result 1

test netlist-ring-one-instance {the ring's subcircuit is one instance of the wrapped cell on the same ports} -body {
    set ring [tests::subcircuits [tests::read_text [file join $tiles::build spice netlist_ring.spice]]]
    set lines [dict get $ring netlist_ring lines]
    set ports [dict get $ring netlist_ring ports]
    set line [lindex $lines 0]
    list [llength $lines] [lrange $line 1 end-1] [lindex $line end] $ports
} -result {1 {D1 D2 G S B} netlist_n_1_4 {D1 D2 G S B}}

test netlist-ring-no-multiplier {no line of the ring's netlist carries m=} -body {
    set text [tests::read_text [file join $tiles::build spice netlist_ring.spice]]
    lsearch -all -inline -regexp [split $text "\n"] {(?i)(^|\s)m\s*=}
} -result {}

tests::finish
