# ----------------------------------------------------------------------------
# cap_array.test   capacitor array placement, netlist, layout and parameters
# ----------------------------------------------------------------------------
# Runs inside Magic, through support/magic_suite.tcl.

source [file join [file dirname [info script]] support common.tcl]
source [file join [file dirname [info script]] support layout.tcl]
set tiles::build [file join $tests::run build]

# ============================================================================
# Helpers
# ============================================================================

# Unit count of each device, whether the border is all dummies, the number
# of dummies inside it, and the devices whose centroid is off the centre.
# The centroid is compared in half places, so the test is exact.
proc placement_facts {placement devices} {
    set rows [llength $placement]
    set columns [llength [lindex $placement 0]]
    set counts {}
    set off_centre {}
    for {set device 1} {$device <= $devices} {incr device} {
        set count 0
        set row_sum 0
        set column_sum 0
        for {set row 0} {$row < $rows} {incr row} {
            for {set column 0} {$column < $columns} {incr column} {
                if {[lindex $placement $row $column] == $device} {
                    incr count
                    incr row_sum $row
                    incr column_sum $column
                }
            }
        }
        lappend counts $count
        if {2 * $row_sum != $count * ($rows - 1) || 2 * $column_sum != $count * ($columns - 1)} {
            lappend off_centre $device
        }
    }
    set ring ok
    set pads 0
    for {set row 0} {$row < $rows} {incr row} {
        for {set column 0} {$column < $columns} {incr column} {
            set border [expr {$row == 0 || $column == 0 || $row == $rows - 1 || $column == $columns - 1}]
            set dummy [expr {[lindex $placement $row $column] == 0}]
            if {$border && !$dummy} {
                set ring "place $row $column"
            } elseif {!$border && $dummy} {
                incr pads
            }
        }
    }
    return [list counts $counts ring $ring pads $pads off_centre $off_centre]
}

# Element lines of a built cell's own subcircuit.
proc cell_lines {name} {
    set spice [tests::read_text [file join $tiles::build spice $name.spice]]
    return [dict get [tests::subcircuits $spice] $name lines]
}

proc line_parameter {line name} {
    foreach word $line {
        if {[regexp -nocase "^$name=(.*)\$" $word -> value]} {
            return $value
        }
    }
    return ""
}

proc swapped {placement} {
    return [lmap line $placement {lmap device $line {expr {$device ? 3 - $device : 0}}}]
}

proc build {name units} {
    global built
    set built($name) [tiles::cap_array $name -units $units]
    return $built($name)
}

# ============================================================================
# Leaves
# ============================================================================

test cap-leaves-on-grid {both capacitor leaves have sizes and pin centres on the grid} -body {
    set off {}
    foreach leaf {cap_unit cap_unit_dummy} {
        set facts [dict get $leaf::table $leaf]
        foreach value [dict get $facts size] {
            if {![tiles::on_grid $value]} {
                lappend off "$leaf size $value"
            }
        }
        dict for {pin shape} [dict get $facts pins] {
            lassign [lindex $shape 1] x0 y0 x1 y1
            foreach centre [list [expr {($x0 + $x1) / 2.0}] [expr {($y0 + $y1) / 2.0}]] {
                if {![tiles::on_grid $centre]} {
                    lappend off "$leaf pin $pin centre $centre"
                }
            }
        }
    }
    set off
} -result {}

# ============================================================================
# Placement of the instances that make builds
# ============================================================================

set instances {
    csa     {1 46}  2
    shaper  {40 40} 0
    small   {1 2}   0
    large   {4 16}  0
}
foreach {label units pads} $instances {
    build cap_${label}_test $units
}

foreach {label units pads} $instances {
    test cap-placement-$label "the placement of {$units} holds each count, centred, in a dummy ring" -body {
        placement_facts [dict get $built(cap_${label}_test) placement] 2
    } -result [list counts $units ring ok pads $pads off_centre {}]
}

# 47 units fill no rectangle of at most 16 a side, so 7 x 7 places take
# two dummies in the pair farthest from the centre.
test cap-placement-csa-picture {the 1:46 array puts Cf in the centre of 46 units} -body {
    dict get $built(cap_csa_test) placement
} -result {{0 0 0 0 0 0 0 0 0} {0 2 2 2 2 2 2 0 0} {0 2 2 2 2 2 2 2 0} {0 2 2 2 2 2 2 2 0} {0 2 2 2 1 2 2 2 0} {0 2 2 2 2 2 2 2 0} {0 2 2 2 2 2 2 2 0} {0 0 2 2 2 2 2 2 0} {0 0 0 0 0 0 0 0 0}}

test cap-placement-shaper-checkerboard {equal counts alternate with every neighbour in a row and a column} -body {
    set placement [dict get $built(cap_shaper_test) placement]
    set same {}
    for {set row 1} {$row < [llength $placement] - 1} {incr row} {
        for {set column 1} {$column < [llength [lindex $placement 0]] - 1} {incr column} {
            set device [lindex $placement $row $column]
            foreach {right up} [list [lindex $placement $row [expr {$column + 1}]] \
                                     [lindex $placement [expr {$row + 1}] $column]] {
                if {$right == $device || $up == $device} {
                    lappend same [list $row $column]
                }
            }
        }
    }
    set same
} -result {}

# ============================================================================
# Both orders of unequal counts
# ============================================================================

foreach {units reversed} {
    {1 8}   {8 1}
    {4 16}  {16 4}
    {2 6}   {6 2}
} {
    set label [join $units -]
    test cap-order-$label "{$reversed} is {$units} with the device numbers swapped, both centred" -body {
        set forward [dict get [build cap_order_[join $units _] $units] placement]
        set backward [dict get [build cap_order_[join $reversed _] $reversed] placement]
        list [expr {$backward eq [swapped $forward] ? "swapped" : "forward {$forward} backward {$backward}"}] \
            [placement_facts $forward 2] [placement_facts $backward 2]
    } -result [list swapped [list counts $units ring ok pads 0 off_centre {}] \
                            [list counts $reversed ring ok pads 0 off_centre {}]]
}

# ============================================================================
# Other counts
# ============================================================================

foreach {units devices} {
    {4}      1
    {9}      1
    {2 2}    2
    {3 6}    2
    {2 9}    2
    {12 20}  2
} {
    test cap-placement-[join $units -] "the placement of {$units} holds each count, centred" -body {
        placement_facts [dict get [build cap_other_[join $units _] $units] placement] $devices
    } -result [list counts $units ring ok pads 0 off_centre {}]
}

test cap-one-device-ports {one device has the ports C1 and BOTTOM} -body {
    lmap port [dict get $built(cap_other_4) ports] {dict get $port name}
} -result {C1 BOTTOM}

# ============================================================================
# Netlists
# ============================================================================

foreach {label units pads} $instances {
    set name cap_${label}_test

    test cap-netlist-counts-$label "$name has one kit line a place, each device's count and the ring's dummies" -body {
        set placement [dict get $built($name) placement]
        set places [expr {[llength $placement] * [llength [lindex $placement 0]]}]
        set counts [dict create C1 0 C2 0 dummy 0 other 0]
        foreach line [cell_lines $name] {
            switch -- [lrange $line 1 3] {
                {C1 BOTTOM sky130_fd_pr__cap_mim_m3_1}     { dict incr counts C1 }
                {C2 BOTTOM sky130_fd_pr__cap_mim_m3_1}     { dict incr counts C2 }
                {BOTTOM BOTTOM sky130_fd_pr__cap_mim_m3_1} { dict incr counts dummy }
                default                                    { dict incr counts other }
            }
        }
        list lines [expr {[llength [cell_lines $name]] - $places}] \
            ring [expr {[dict get $counts dummy] - ($places - [tcl::mathop::+ {*}$units])}] \
            units [list [dict get $counts C1] [dict get $counts C2]] other [dict get $counts other]
    } -result [list lines 0 ring 0 units $units other 0]

    test cap-netlist-width-length-$label "every device line of $name carries W = L = 4.84 from the leaf table" -body {
        set wrong {}
        foreach line [cell_lines $name] {
            set w [line_parameter $line W]
            set l [line_parameter $line L]
            if {$w ne [dict get $leaf::table cap_unit w] || $l ne [dict get $leaf::table cap_unit l]
                    || $w != 4.84 || $l != 4.84} {
                lappend wrong $line
            }
        }
        set wrong
    } -result {}

    test cap-netlist-no-multiplier-$label "no line of $name carries m=" -body {
        set text [tests::read_text [file join $tiles::build spice $name.spice]]
        lsearch -all -inline -regexp [split $text "\n"] {(?i)(^|\s)m\s*=}
    } -result {}
}

test cap-netlist-ring-ports {the ring around a capacitor array adds the substrate port B after BOTTOM} -body {
    tiles::ring cap_ring_test -around cap_csa_test -kind psub
    set spice [tests::subcircuits [tests::read_text [file join $tiles::build spice cap_ring_test.spice]]]
    list [dict get $spice cap_csa_test ports] [dict get $spice cap_ring_test ports] \
        [tests::read_text [file join $tiles::build manifest cap_csa_test.tcl]]
} -result [list {C1 C2 BOTTOM} {C1 C2 BOTTOM B} "name cap_csa_test\nring psub\n"]

# ============================================================================
# Layout against the netlist
# ============================================================================
# Magic extracts the 1:46 array hierarchically, so each leaf is one
# instance line whose nets are the array's.

test cap-layout-extracts-csa {the 1:46 layout extracts to 1 unit on C1, 46 on C2 and 34 tied dummies} -body {
    set folder [tests::folder extract]
    load cap_csa_test -silent
    extract path $folder
    extract all
    ext2spice lvs
    ext2spice -p $folder -o [file join $folder cap_csa_test.spice]
    set lines [dict get [tests::subcircuits [tests::read_text [file join $folder cap_csa_test.spice]]] \
        cap_csa_test lines]
    set counts [dict create]
    foreach line $lines {
        dict incr counts [lrange $line 1 end]
    }
    lsort -stride 2 -index 0 $counts
} -result {{BOTTOM cap_unit_dummy} 34 {C1 BOTTOM cap_unit} 1 {C2 BOTTOM cap_unit} 46}

# ============================================================================
# Limits
# ============================================================================

test cap-largest-builds {256 units, 16 a side, build} -body {
    set folder [tests::folder largest]
    set saved $tiles::build
    set tiles::build $folder
    set code [catch {tiles::cap_array cap_largest -units {128 128}} result]
    set tiles::build $saved
    if {$code} {
        return "refused: $result"
    }
    list [llength [dict get $result placement]] [tests::files_under $folder]
} -result {18 {mag mag/cap_largest.mag manifest manifest/cap_largest.tcl spice spice/cap_largest.spice}}

test cap-one-unit-past-fails {257 units fail, naming -units and the limit} -body {
    tests::rejected {tiles::cap_array c -units {128 129}}
} -result {{TILES -units} {tiles::cap_array: bad -units: at most 256 units in all, as the array holds at most 16 units a side, not 257} {nothing written}}

test cap-rectangle-builds {18 units, 3 x 6, build} -body {
    placement_facts [dict get [build cap_rectangle {2 16}] placement] 2
} -result {counts {2 16} ring ok pads 0 off_centre {}}

# 17 is prime and over 16, so it takes the rectangle of fewest rows and
# columns that leaves an even number over, 3 x 7 with four dummies.
test cap-prime-builds {17 units build in 3 x 7, centred, with four dummies inside} -body {
    set placement [dict get [build cap_prime {1 16}] placement]
    list [llength $placement] [llength [lindex $placement 0]] [placement_facts $placement 2]
} -result {5 9 {counts {1 16} ring ok pads 4 off_centre {}}}

test cap-prime-odd-second-builds {19 units, with the odd count second, build in 3 x 7 with two dummies inside} -body {
    placement_facts [dict get [build cap_prime_second {2 17}] placement] 2
} -result {counts {2 17} ring ok pads 2 off_centre {}}

test cap-odd-total-past-fails {227 units, odd and past 15 x 15, fail} -body {
    tests::rejected {tiles::cap_array c -units {1 226}}
} -result {{TILES -units} {tiles::cap_array: bad -units: at most 225 units for an odd total, as its odd count needs a centre place and the largest array of at most 16 units a side with one is 15 x 15, not 227} {nothing written}}

test cap-odd-total-largest-builds {225 units, odd, build in 15 x 15} -body {
    set placement [dict get [build cap_odd_largest {1 224}] placement]
    list [llength $placement] [placement_facts $placement 2]
} -result {17 {counts {1 224} ring ok pads 0 off_centre {}}}

test cap-three-devices-fail {three counts fail} -body {
    tests::rejected {tiles::cap_array c -units {2 2 2}}
} -result {{TILES -units} {tiles::cap_array: bad -units: one or two counts, as the top plates are wired as two metal4 combs, not 3} {nothing written}}

test cap-both-odd-fail {two odd counts fail, naming them and why} -body {
    list [tests::rejected {tiles::cap_array c -units {1 3}}] \
         [tests::rejected {tiles::cap_array c -units {5 1}}]
} -result [list \
    {{TILES -units} {tiles::cap_array: bad -units: at most one odd count: 1 and 3 are both odd, so the 4 places have no centre place, and an odd count is centred only on that place} {nothing written}} \
    {{TILES -units} {tiles::cap_array: bad -units: at most one odd count: 5 and 1 are both odd, so the 6 places have no centre place, and an odd count is centred only on that place} {nothing written}}]

# ============================================================================
# Bad parameters
# ============================================================================

foreach {label units bad} {
    zero          {1 0}   0
    zero-first    {0 8}   0
    fraction      {1 1.5} 1.5
    octal         {1 010} 010
    hexadecimal   {1 0x10} 0x10
    negative      {-1 8}  -1
    word          {a 8}   a
} {
    test cap-units-$label "a count of $bad is refused" -body {
        tests::rejected [list tiles::cap_array c -units $units]
    } -result [list {TILES -units} "tiles::cap_array: bad -units: whole numbers of at least 1 in decimal, not '$bad'" {nothing written}]
}

test cap-units-no-device {a list of no counts is refused} -body {
    tests::rejected {tiles::cap_array c -units { }}
} -result {{TILES -units} {tiles::cap_array: bad -units: a list of one or two whole numbers of at least 1} {nothing written}}

test cap-units-empty {an empty -units is refused as missing} -body {
    tests::rejected {tiles::cap_array c -units {}}
} -result {{TILES -units} {tiles::cap_array: bad -units: a value (the option is required)} {nothing written}}

test cap-units-not-a-list {a -units that is no Tcl list is refused} -body {
    tests::rejected {tiles::cap_array c -units "1 \{8"}
} -result {{TILES -units} {tiles::cap_array: bad -units: a list of one or two whole numbers of at least 1} {nothing written}}

test cap-missing-units {an array without -units is refused} -body {
    tests::rejected {tiles::cap_array c}
} -result {{TILES -units} {tiles::cap_array: bad -units: a value (the option is required)} {nothing written}}

test cap-unknown-option {an unknown option is refused} -body {
    tests::rejected {tiles::cap_array c -units {1 8} -ratio {1 8}}
} -result {{TILES -ratio} {tiles::cap_array: bad -ratio: one of -units} {nothing written}}

test cap-bad-name {a name that is no identifier is refused} -body {
    tests::rejected {tiles::cap_array 8cap -units {1 8}}
} -result {{TILES NAME} {tiles::cap_array: bad NAME: a letter, then letters, digits or underscores} {nothing written}}

# A cell named as a leaf replaces that leaf in Magic's memory, so these cases
# run last.
foreach leaf {cap_unit cap_unit_dummy ptap_seg} {
    test cap-name-of-leaf-$leaf "an array named $leaf is refused" -body {
        tests::rejected [list tiles::cap_array $leaf -units {1 8}]
    } -result [list {TILES NAME} "tiles::cap_array: bad NAME: a name that no leaf cell has ('$leaf' is a leaf)" {nothing written}]
}

tests::finish
