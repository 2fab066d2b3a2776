# ----------------------------------------------------------------------------
# pair.test   common-centroid pair: placement, netlist and bad parameters
# ----------------------------------------------------------------------------
# Runs inside Magic, through support/magic_suite.tcl.

source [file join [file dirname [info script]] support common.tcl]
source [file join [file dirname [info script]] support layout.tcl]
set tiles::build [file join $tests::run build]

# ============================================================================
# Helpers
# ============================================================================

# Devices of a cell as Magic extracts them from its flattened layout:
# {gate x y} for each device, with x and y a corner of its channel in
# Magic's internal units. The extraction is written in the run folder, so
# nothing lands beside the leaves.
proc extracted_devices {cell} {
    set folder [tests::folder extract_$cell]
    load $cell -silent
    magic::flatten ${cell}_flat
    load ${cell}_flat -silent
    extract path $folder
    extract all
    set devices {}
    foreach line [split [tests::read_text [file join $folder ${cell}_flat.ext]] "\n"] {
        if {[lindex $line 0] eq "device"} {
            lassign $line - - - x y
            set nodes {}
            foreach word [lrange $line 7 end] {
                if {[string first = $word] < 0} {
                    lappend nodes $word
                }
            }
            lappend devices [list [lindex $nodes 1] $x $y]
        }
    }
    return $devices
}

# Centroid of the devices whose gate is on a net, as {x y}.
proc centroid {devices net} {
    set count 0
    set sum_x 0
    set sum_y 0
    foreach device $devices {
        lassign $device gate x y
        if {$gate eq $net} {
            incr count
            incr sum_x $x
            incr sum_y $y
        }
    }
    if {!$count} {
        return "no device on $net"
    }
    return [list [expr {double($sum_x) / $count}] [expr {double($sum_y) / $count}] $count]
}

proc cell_lines {name} {
    set spice [tests::read_text [file join $tiles::build spice $name.spice]]
    return [dict get [tests::subcircuits $spice] $name lines]
}

# ============================================================================
# Placement
# ============================================================================

set pairs {
    pair_row   4  ABBA
    pair_rows  8  ABBA/BAAB
}
foreach {name units pattern} $pairs {
    set built($name) [tiles::pair $name -leaf pfet_in -units $units -pattern $pattern]
}

test pair-order-row {one row repeats ABBA between two dummies} -body {
    dict get $built(pair_row) rows
} -result {{0 A B B A A B B A 0}}

test pair-order-rows {two rows put BAAB over ABBA} -body {
    dict get $built(pair_rows) rows
} -result {{0 A B B A A B B A 0} {0 B A A B B A A B 0}}

foreach {name units pattern} $pairs {
    test pair-centroid-$name "$name: the extracted A and B devices share one centroid" -body {
        set devices [extracted_devices $name]
        set a [centroid $devices GA]
        set b [centroid $devices GB]
        list [expr {[lindex $a 0] == [lindex $b 0]}] [expr {[lindex $a 1] == [lindex $b 1]}] \
            [lindex $a 2] [lindex $b 2]
    } -result [list 1 1 $units $units]
}

# ============================================================================
# Netlist
# ============================================================================

foreach {name units pattern} $pairs {
    test pair-netlist-count-$name "$name: one kit device a unit, one dummy at each row end" -body {
        set lines [cell_lines $name]
        set rows [llength [dict get $built($name) rows]]
        set a 0
        set b 0
        set dummies 0
        foreach line $lines {
            lassign $line - drain gate source body
            switch -- $drain/$gate {
                DA/GA   { incr a }
                DB/GB   { incr b }
                S/S     { incr dummies }
            }
        }
        list $a $b [expr {$dummies == 2 * $rows}] [llength $lines]
    } -result [list $units $units 1 [expr {2 * $units + 2 * [llength [dict get $built($name) rows]]}]]

    test pair-netlist-size-$name "$name: every device is W = 5, L = 0.5 pfet_g5v0d10v5 with source S and body B" -body {
        set wrong {}
        foreach line [cell_lines $name] {
            lassign $line - - - source body device
            if {$device ne "sky130_fd_pr__pfet_g5v0d10v5" || $source ne "S" || $body ne "B"
                || [lsearch -exact $line L=0.5] < 0 || [lsearch -exact $line W=5] < 0} {
                lappend wrong $line
            }
        }
        set wrong
    } -result {}
}

test pair-ports {the pair's ports are DA, DB, GA, GB, S and B} -body {
    set spice [tests::read_text [file join $tiles::build spice pair_rows.spice]]
    dict get [tests::subcircuits $spice] pair_rows ports
} -result {DA DB GA GB S B}

# ============================================================================
# Bad parameters
# ============================================================================

test pair-units-odd {an odd unit count cannot centre ABBA} -body {
    tests::rejected {tiles::pair p -leaf pfet_in -units 3 -pattern ABBA}
} -result {{TILES -units} {tiles::pair: bad -units: a multiple of 2, so that ABBA centres both devices, not 3} {nothing written}}

test pair-units-two-rows {six units cannot centre ABBA over BAAB} -body {
    tests::rejected {tiles::pair p -leaf pfet_in -units 6 -pattern ABBA/BAAB}
} -result {{TILES -units} {tiles::pair: bad -units: a multiple of 4, so that ABBA/BAAB centres both devices, not 6} {nothing written}}

test pair-units-just-past {36 units a device need 74 columns in one row, past the 72 a row holds, and 34 fit} -body {
    list [lindex [tests::rejected {tiles::pair p -leaf pfet_in -units 36 -pattern ABBA}] 0] \
         [lindex [tests::rejected {tiles::pair p -leaf pfet_in -units 34 -pattern ABBA}] 0]
} -result {{TILES -units} accepted}

test pair-units-octal {a unit count of 08 is refused} -body {
    tests::rejected {tiles::pair p -leaf pfet_in -units 08 -pattern ABBA}
} -result {{TILES -units} {tiles::pair: bad -units: a whole number of at least 1 in decimal, not '08'} {nothing written}}

test pair-units-zero {a unit count of 0 is refused} -body {
    tests::rejected {tiles::pair p -leaf pfet_in -units 0 -pattern ABBA}
} -result {{TILES -units} {tiles::pair: bad -units: a whole number of at least 1 in decimal, not '0'} {nothing written}}

test pair-pattern-unknown {an unknown pattern is refused} -body {
    tests::rejected {tiles::pair p -leaf pfet_in -units 4 -pattern ABAB}
} -result {{TILES -pattern} {tiles::pair: bad -pattern: one of ABBA, ABBA/BAAB} {nothing written}}

test pair-leaf-dummy {a dummy leaf is refused} -body {
    tests::rejected {tiles::pair p -leaf pfet_in_dummy -units 4 -pattern ABBA}
} -match glob -result {{TILES -leaf} {tiles::pair: bad -leaf: a MOS leaf (*pfet_in*)} {nothing written}}

test pair-name-leaf {a pair named as a leaf is refused} -body {
    tests::rejected {tiles::pair pfet_in -leaf pfet_in -units 4 -pattern ABBA}
} -result {{TILES NAME} {tiles::pair: bad NAME: a name that no leaf cell has ('pfet_in' is a leaf)} {nothing written}}

test pair-missing-pattern {a pair without -pattern is refused} -body {
    tests::rejected {tiles::pair p -leaf pfet_in -units 4}
} -result {{TILES -pattern} {tiles::pair: bad -pattern: a value (the option is required)} {nothing written}}

tests::finish
