# ----------------------------------------------------------------------------
# res_array.test   resistor array netlist, placement and bad parameters
# ----------------------------------------------------------------------------
# Runs inside Magic, through support/magic_suite.tcl.

source [file join [file dirname [info script]] support common.tcl]
source [file join [file dirname [info script]] support layout.tcl]
set tiles::build [file join $tests::run build]

# ============================================================================
# Helpers
# ============================================================================

proc core_lines {name} {
    set spice [tests::read_text [file join $tiles::build spice $name.spice]]
    return [dict get [tests::subcircuits $spice] $name lines]
}

proc core_ports {name} {
    set spice [tests::read_text [file join $tiles::build spice $name.spice]]
    return [dict get [tests::subcircuits $spice] $name ports]
}

# Device lines of the kit resistor, split into segments (ends on two nets)
# and dummies (ends and body all on B).
proc resistor_lines {name {leaf res_seg}} {
    set device [dict get $leaf::table $leaf device]
    set segments {}
    set dummies {}
    set other {}
    foreach line [core_lines $name] {
        if {[lindex $line 4] ne $device} {
            lappend other $line
        } elseif {[lrange $line 1 3] eq {B B B}} {
            lappend dummies $line
        } else {
            lappend segments $line
        }
    }
    return [list segments $segments dummies $dummies other $other]
}

# Walks the string from A, one segment at a time, and returns each net with
# the number of segments between A and it. A net reached twice or a segment
# left over is reported.
proc walk_string {name {leaf res_seg}} {
    set segments [dict get [resistor_lines $name $leaf] segments]
    set counts [dict create A 0]
    set net A
    set step 0
    while 1 {
        set next {}
        set rest {}
        foreach line $segments {
            lassign $line - end0 end1
            if {$end0 eq $net && ![llength $next]} {
                set next $end1
            } elseif {$end1 eq $net && ![llength $next]} {
                set next $end0
            } else {
                lappend rest $line
            }
        }
        if {![llength $next]} {
            break
        }
        set segments $rest
        incr step
        if {[dict exists $counts $next]} {
            return [list error "net $next reached twice"]
        }
        dict set counts $next $step
        set net $next
    }
    if {[llength $segments]} {
        return [list error "[llength $segments] segments off the string from A"]
    }
    return $counts
}

proc line_parameter {line name} {
    foreach word $line {
        if {[regexp -nocase "^$name=(.*)\$" $word -> value]} {
            return $value
        }
    }
    return ""
}

# Instances of a .mag file as {cell a x y}, with a the first entry of the
# transform (-1 for a cell mirrored left to right), places in um.
proc uses_of {name} {
    set uses {}
    set scale 1
    foreach line [split [tests::read_text [file join $tiles::build mag $name.mag]] "\n"] {
        set words [regexp -all -inline {\S+} $line]
        switch -- [lindex $words 0] {
            magscale {
                set scale [expr {double([lindex $words 1]) / [lindex $words 2]}]
            }
            use {
                lappend uses [list [lindex $words 1]]
            }
            transform {
                lassign $words - a - x - - y
                lset uses end [list [lindex $uses end 0] $a \
                    [expr {round($x * $scale) / 100.0}] [expr {round($y * $scale) / 100.0}]]
            }
        }
    }
    return $uses
}

# Leaves of each row read back from the layout, bottom row first, left to
# right: a segment as its column, counted from 1 past the left dummy's place
# in the first row, and a dummy as L or R with the column it abuts. A dummy
# on the right must be mirrored and one on the left must not.
proc layout_rows {name {segment_leaf res_seg}} {
    set dummy [dict get $leaf::table $segment_leaf dummy]
    set width [lindex [dict get $leaf::table $segment_leaf size] 0]
    set dummy_width [lindex [dict get $leaf::table $dummy size] 0]
    set rows [dict create]
    foreach use [uses_of $name] {
        lassign $use cell a x y
        dict lappend rows $y [list $cell $a $x]
    }
    set result {}
    foreach y [lsort -real [dict keys $rows]] {
        set row {}
        foreach leaf [lsort -real -index 2 [dict get $rows $y]] {
            lassign $leaf cell a x
            if {$cell eq $segment_leaf && $a == 1} {
                lappend row [expr {round(($x - $dummy_width) / $width) + 1}]
            } elseif {$cell eq $dummy && $a == 1} {
                lappend row L[expr {round($x / $width) + 1}]
            } elseif {$cell eq $dummy && $a == -1} {
                lappend row R[expr {round(($x - 2 * $dummy_width) / $width)}]
            } else {
                lappend row "$cell $a"
            }
        }
        lappend result $row
    }
    return $result
}

# The rows that a layout of rows from column 1 should give, by count.
proc rows_from_first_column {counts} {
    set result {}
    foreach count $counts {
        set row [list L1]
        for {set column 1} {$column <= $count} {incr column} {
            lappend row $column
        }
        lappend row R$count
        lappend result $row
    }
    return $result
}

# ============================================================================
# Strings under test
# ============================================================================
# A short string of one row and the shaper's string of three rows, whose
# last tap is its last segment.

set strings {
    res_test_short  {segments 4   taps {1 2 3}}
    res_test_long   {segments 94  taps {9 11 14 17 21 24 28 33 38 43 50 57 65 74 84 94}}
}
foreach {name facts} $strings {
    set built($name) [tiles::res_array $name -segments [dict get $facts segments] \
        -taps [dict get $facts taps]]
}

# ============================================================================
# Netlist
# ============================================================================

foreach {name facts} $strings {
    set label [string map {res_test_ ""} $name]
    set segments [dict get $facts segments]
    set taps [dict get $facts taps]

    test res_array-taps-$label "each tap of $name has as many segments from A as its count" -body {
        set counts [walk_string $name]
        if {[lindex $counts 0] eq "error"} {
            return $counts
        }
        set found {}
        set index 0
        foreach tap $taps {
            incr index
            set net [expr {$tap == $segments ? "Z" : "T$index"}]
            lappend found [expr {[dict exists $counts $net] ? [dict get $counts $net] : "no net $net"}]
        }
        list $found [dict get $counts Z]
    } -result [list $taps $segments]

    test res_array-device-count-$label "$name has one line a segment and two dummies a row" -body {
        set lines [resistor_lines $name]
        list [llength [dict get $lines segments]] [llength [dict get $lines dummies]] \
            [llength [dict get $lines other]]
    } -result [list $segments [expr {2 * [llength [dict get $built($name) order]]}] 0]

    test res_array-width-length-$label "every resistor line of $name carries the leaf's W and L" -body {
        set wrong {}
        set lines [resistor_lines $name]
        foreach line [concat [dict get $lines segments] [dict get $lines dummies]] {
            set w [line_parameter $line W]
            set l [line_parameter $line L]
            if {![string is double -strict $w] || ![string is double -strict $l]
                    || $w != 0.35 || $l != 5
                    || $w != [dict get $leaf::table res_seg w]
                    || $l != [dict get $leaf::table res_seg l]} {
                lappend wrong $line
            }
        }
        set wrong
    } -result {}

    test res_array-bodies-$label "every segment of $name has its body on B" -body {
        set wrong {}
        foreach line [dict get [resistor_lines $name] segments] {
            if {[lindex $line 3] ne "B"} {
                lappend wrong $line
            }
        }
        set wrong
    } -result {}

    test res_array-no-multiplier-$label "no line of $name carries m=" -body {
        set text [tests::read_text [file join $tiles::build spice $name.spice]]
        lsearch -all -inline -regexp [split $text "\n"] {(?i)(^|\s)m\s*=}
    } -result {}
}

test res_array-ports-short {the short string's subcircuit has the ports A, T1 to T3, Z and B} -body {
    core_ports res_test_short
} -result {A T1 T2 T3 Z B}

test res_array-ports-tap-at-end {a tap on the last segment is Z's net, not a port of its own} -body {
    core_ports res_test_long
} -result {A T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 Z B}

# ============================================================================
# Placement
# ============================================================================

test res_array-order-short {the short string is one row of four segments between dummies} -body {
    dict get $built(res_test_short) order
} -result {{0 1 2 3 4 0}}

test res_array-order-long {the long string runs in three rows of 33, 33 and 28, each row back from the last} -body {
    set order [dict get $built(res_test_long) order]
    set rows {}
    foreach row $order {
        lappend rows [list [llength $row] [lrange $row 0 1] [lrange $row end-1 end]]
    }
    set rows
} -result {{35 {0 1} {33 0}} {35 {0 66} {34 0}} {30 {0 67} {94 0}}}

test res_array-order-serpentine {consecutive segments of the long string are neighbours or one above the other} -body {
    set order [dict get $built(res_test_long) order]
    set place [dict create]
    set row 0
    foreach row_order $order {
        set column 0
        foreach segment $row_order {
            if {$segment} {
                dict set place $segment [list $row $column]
            }
            incr column
        }
        incr row
    }
    set jumps {}
    for {set segment 1} {$segment < 94} {incr segment} {
        lassign [dict get $place $segment] row column
        lassign [dict get $place [expr {$segment + 1}]] next_row next_column
        set step [list [expr {$next_row - $row}] [expr {$next_column - $column}]]
        if {$step ni {{0 1} {0 -1} {1 0}}} {
            lappend jumps "$segment to [expr {$segment + 1}]: $step"
        }
    }
    set jumps
} -result {}

test res_array-layout-short {the short string's layout is one row of four segments, the right dummy mirrored} -body {
    layout_rows res_test_short
} -result [rows_from_first_column {4}]

test res_array-layout-long {the long string's layout is rows of 33, 33 and 28 segments from column 1} -body {
    layout_rows res_test_long
} -result [rows_from_first_column {33 33 28}]

test res_array-port-tracks {every port of the long string is a metal2 track across the array, T16 on Z's} -body {
    set ports [dict get $built(res_test_long) ports]
    set width [lindex [dict get $built(res_test_long) bbox] 2]
    set wrong {}
    set places [dict create]
    foreach port $ports {
        lassign [dict get $port rect] x0 y0 x1 y1
        if {[dict get $port layer] ne "metal2" || $x0 != 0 || $x1 != $width} {
            lappend wrong [dict get $port name]
        }
        dict set places [dict get $port name] [list $y0 $y1]
    }
    set names [lmap port $ports {dict get $port name}]
    set distinct [llength [lsort -unique [dict values [dict remove $places T16]]]]
    list $names $wrong $distinct [expr {[dict get $places T16] eq [dict get $places Z]}]
} -result {{A T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 Z} {} 17 1}

test res_array-manifest {the array's manifest names its psub ring} -body {
    tests::read_text [file join $tiles::build manifest res_test_short.tcl]
} -result "name res_test_short\nring psub\n"

# ============================================================================
# Rows
# ============================================================================
# Every row but the last holds the same odd count, and none more than
# tiles::res_row_limit.

test res_array-row-limit {the longest row is 43 segments with 48 columns} -body {
    tiles::res_row_limit
} -result 43

foreach {segments counts} {
    1   {1}
    4   {4}
    43  {43}
    44  {23 21}
    86  {43 43}
    87  {29 29 29}
    94  {33 33 28}
} {
    test res_array-rows-$segments "$segments segments make rows of $counts" -body {
        tiles::res_row_counts $segments
    } -result $counts
}

# ============================================================================
# Largest string and one past it
# ============================================================================
# The limit is read from tiles::res_rows and tiles::res_row_limit. The
# largest string builds with one row allowed, which keeps the case short.

test res_array-largest-builds {with one row allowed, a string of 43 segments builds} -setup {
    set saved_rows $tiles::res_rows
    set tiles::res_rows 1
} -body {
    set folder [tests::folder largest]
    set saved $tiles::build
    set tiles::build $folder
    set code [catch {tiles::res_array res_test_largest -segments 43 -taps {1 42 43}} result]
    set tiles::build $saved
    expr {$code ? "refused: $result" : [list [dict get $result order] [tests::files_under $folder]]}
} -cleanup {
    set tiles::res_rows $saved_rows
} -result [list [list [concat 0 [lmap i [lrepeat 43 0] {incr count}] 0]] \
    {mag mag/res_test_largest.mag manifest manifest/res_test_largest.tcl spice spice/res_test_largest.spice}]

test res_array-one-past-fails {with one row allowed, a string of 44 segments fails} -setup {
    set saved_rows $tiles::res_rows
    set tiles::res_rows 1
} -body {
    tests::rejected {tiles::res_array res_test_past -segments 44 -taps {1}}
} -cleanup {
    set tiles::res_rows $saved_rows
} -result {{TILES -segments} {tiles::res_array: bad -segments: at most 43 segments (1 rows of 43), not 44} {nothing written}}

test res_array-one-past-library-limit {one segment past the library's limit fails} -body {
    set most [expr {$tiles::res_rows * [tiles::res_row_limit]}]
    tests::rejected [list tiles::res_array res_test_past -segments [expr {$most + 1}] -taps {1}]
} -result [list {TILES -segments} "tiles::res_array: bad -segments: at most [expr {$tiles::res_rows * 43}] segments ($tiles::res_rows rows of 43), not [expr {$tiles::res_rows * 43 + 1}]" {nothing written}]

# ============================================================================
# n-diffusion leaf
# ============================================================================
# The shaper's R_in is a string of res_nd leaves. The leaf holds a row to 29
# segments, so that the dummies' taps reach every contact end (LU.2).

set nd_device [dict get $leaf::table res_nd device]
set built(res_test_nd) [tiles::res_array res_test_nd -leaf res_nd -segments 4 -taps {1 2 3}]

test res_array-nd-netlist {the res_nd string of 4 is four n-diffusion segments from A through T1 to T3 to Z, and two dummies} -body {
    set lines [resistor_lines res_test_nd res_nd]
    list [lmap line [dict get $lines segments] {lrange $line 1 end}] \
        [lmap line [dict get $lines dummies] {lrange $line 1 end}] \
        [dict get $lines other] [core_ports res_test_nd]
} -result [list \
    [list "A T1 B $nd_device L=25 W=0.42" "T1 T2 B $nd_device L=25 W=0.42" \
          "T2 T3 B $nd_device L=25 W=0.42" "T3 Z B $nd_device L=25 W=0.42"] \
    [list "B B B $nd_device L=25 W=0.42" "B B B $nd_device L=25 W=0.42"] \
    {} {A T1 T2 T3 Z B}]

test res_array-nd-device {res_nd is the kit's n-diffusion resistor of W = 0.42 um and L = 25 um} -body {
    dict with leaf::table res_nd {
        list $device $w $l
    }
} -result {sky130_fd_pr__res_generic_nd 0.42 25}

test res_array-nd-no-multiplier {no line of the res_nd string carries m=} -body {
    set text [tests::read_text [file join $tiles::build spice res_test_nd.spice]]
    lsearch -all -inline -regexp [split $text "\n"] {(?i)(^|\s)m\s*=}
} -result {}

test res_array-nd-layout {the res_nd string's layout is one row of four res_nd leaves between res_nd_dummy leaves} -body {
    layout_rows res_test_nd res_nd
} -result [rows_from_first_column {4}]

test res_array-nd-manifest {the res_nd string's manifest names its psub ring} -body {
    list [dict get $built(res_test_nd) ring] \
        [tests::read_text [file join $tiles::build manifest res_test_nd.tcl]]
} -result [list psub "name res_test_nd\nring psub\n"]

test res_array-nd-default-leaf {without -leaf the array is res_seg, as before the option} -body {
    set lines [resistor_lines res_test_short res_seg]
    list [llength [dict get $lines segments]] [llength [dict get $lines other]]
} -result {4 0}

test res_array-nd-row-limit {res_nd rows hold 29 segments and res_seg rows still 43} -body {
    list [tiles::res_row_limit res_nd] [tiles::res_row_limit res_seg] [tiles::res_row_limit]
} -result {29 43 43}

foreach {segments counts} {
    29  {29}
    30  {15 15}
    58  {29 29}
    59  {21 21 17}
} {
    test res_array-nd-rows-$segments "$segments res_nd segments make rows of $counts" -body {
        tiles::res_row_counts $segments res_nd
    } -result $counts
}

test res_array-nd-one-past-row {30 res_nd segments, one past the row, build in two rows of 15 from column 1} -body {
    set folder [tests::folder nd_rows]
    set saved $tiles::build
    set tiles::build $folder
    set code [catch {tiles::res_array res_test_nd_rows -leaf res_nd -segments 30 -taps {15}} result]
    set tiles::build $saved
    if {$code} {
        return "refused: $result"
    }
    set tiles::build $folder
    set rows [layout_rows res_test_nd_rows res_nd]
    set tiles::build $saved
    set rows
} -result [rows_from_first_column {15 15}]

test res_array-nd-largest-builds {with one row allowed, a res_nd string of 29 segments builds} -setup {
    set saved_rows $tiles::res_rows
    set tiles::res_rows 1
} -body {
    set folder [tests::folder nd_largest]
    set saved $tiles::build
    set tiles::build $folder
    set code [catch {tiles::res_array res_test_nd_largest -leaf res_nd -segments 29 -taps {1 28 29}} result]
    set tiles::build $saved
    expr {$code ? "refused: $result" : [list [llength [lindex [dict get $result order] 0]] [tests::files_under $folder]]}
} -cleanup {
    set tiles::res_rows $saved_rows
} -result [list 31 {mag mag/res_test_nd_largest.mag manifest manifest/res_test_nd_largest.tcl spice spice/res_test_nd_largest.spice}]

test res_array-nd-one-past-fails {with one row allowed, a res_nd string of 30 segments fails} -setup {
    set saved_rows $tiles::res_rows
    set tiles::res_rows 1
} -body {
    tests::rejected {tiles::res_array res_test_past -leaf res_nd -segments 30 -taps {1}}
} -cleanup {
    set tiles::res_rows $saved_rows
} -result {{TILES -segments} {tiles::res_array: bad -segments: at most 29 segments (1 rows of 29), not 30} {nothing written}}

test res_array-nd-one-past-library-limit {one res_nd segment past the library's limit fails} -body {
    set most [expr {$tiles::res_rows * 29}]
    tests::rejected [list tiles::res_array res_test_past -leaf res_nd -segments [expr {$most + 1}] -taps {1}]
} -result [list {TILES -segments} "tiles::res_array: bad -segments: at most [expr {$tiles::res_rows * 29}] segments ($tiles::res_rows rows of 29), not [expr {$tiles::res_rows * 29 + 1}]" {nothing written}]

# ---- Wrong leaves -------------------------------------------------------------

foreach {label leaf} {
    mos     nfet_m
    dummy   res_nd_dummy
    tap     ptap_seg
    unknown nokit
    empty   {}
} {
    test res_array-bad-leaf-$label "-leaf '$leaf' fails on -leaf and writes nothing" -body {
        tests::rejected [list tiles::res_array res_test_bad -leaf $leaf -segments 4 -taps {1}]
    } -result {{TILES -leaf} {tiles::res_array: bad -leaf: a resistor leaf (res_seg, res_nd)} {nothing written}}
}

test res_array-bad-leaf-before-segments {a wrong leaf is named before a wrong segment count} -body {
    tests::rejected {tiles::res_array res_test_bad -leaf nokit -segments 0 -taps {1}}
} -result {{TILES -leaf} {tiles::res_array: bad -leaf: a resistor leaf (res_seg, res_nd)} {nothing written}}

test res_array-bad-leaf-off-grid {a resistor leaf whose size is off the grid fails on -leaf} -setup {
    set saved_size [dict get $leaf::table res_nd size]
    dict set leaf::table res_nd size {0.92 28.50}
} -body {
    tests::rejected {tiles::res_array res_test_bad -leaf res_nd -segments 4 -taps {1}}
} -cleanup {
    dict set leaf::table res_nd size $saved_size
} -result {{TILES -leaf} {tiles::res_array: bad -leaf: a leaf whose size is whole grid steps of 0.23 um, not 0.92 x 28.50} {nothing written}}

# ============================================================================
# Bad parameters
# ============================================================================

foreach {label segments taps parameter accepts} {
    tap-beyond       4     {1 5}    -taps      "counts of at most 4, the last segment, not 5"
    tap-out-of-order 4     {3 2}    -taps      "counts in increasing order, each once, not 3 then 2"
    tap-repeated     4     {2 2}    -taps      "counts in increasing order, each once, not 2 then 2"
    tap-zero         4     {0 1}    -taps      "whole numbers from 1 to 4 in decimal, not '0'"
    tap-octal        12    {010}    -taps      "whole numbers from 1 to 12 in decimal, not '010'"
    tap-word         4     {a}      -taps      "whole numbers from 1 to 4 in decimal, not 'a'"
    tap-not-a-list   4     "1 \{2"  -taps      "a list of one or more segment counts from 1 to 4"
    segments-zero    0     {1}      -segments  "a whole number from 1 to 344 in decimal, not '0'"
    segments-octal   010   {1}      -segments  "a whole number from 1 to 344 in decimal, not '010'"
    segments-hex     0x10  {1}      -segments  "a whole number from 1 to 344 in decimal, not '0x10'"
    segments-fraction 1.5  {1}      -segments  "a whole number from 1 to 344 in decimal, not '1.5'"
    segments-negative -4   {1}      -segments  "a whole number from 1 to 344 in decimal, not '-4'"
} {
    test res_array-bad-$label "-segments $segments -taps {$taps} fails on $parameter and writes nothing" -body {
        tests::rejected [list tiles::res_array res_test_bad -segments $segments -taps $taps]
    } -result [list [list TILES $parameter] "tiles::res_array: bad $parameter: $accepts" {nothing written}]
}

test res_array-missing-taps {an array without -taps is refused} -body {
    tests::rejected {tiles::res_array res_test_bad -segments 4}
} -result {{TILES -taps} {tiles::res_array: bad -taps: a value (the option is required)} {nothing written}}

test res_array-missing-segments {an array without -segments is refused} -body {
    tests::rejected {tiles::res_array res_test_bad -taps {1}}
} -result {{TILES -segments} {tiles::res_array: bad -segments: a value (the option is required)} {nothing written}}

test res_array-unknown-option {an unknown array option is refused} -body {
    tests::rejected {tiles::res_array res_test_bad -segments 4 -taps {1} -rows 2}
} -result {{TILES -rows} {tiles::res_array: bad -rows: one of -segments, -taps, -leaf} {nothing written}}

test res_array-bad-name {an array name that is no identifier is refused} -body {
    tests::rejected {tiles::res_array res-array -segments 4 -taps {1}}
} -result {{TILES NAME} {tiles::res_array: bad NAME: a letter, then letters, digits or underscores} {nothing written}}

# ============================================================================
# Names of leaf cells
# ============================================================================
# A cell named as a leaf would replace that leaf in Magic's memory, so these
# cases run last.

foreach leaf {res_seg res_seg_dummy res_nd res_nd_dummy ptap_seg} {
    test res_array-name-of-leaf-$leaf "an array named $leaf is refused" -body {
        tests::rejected [list tiles::res_array $leaf -segments 4 -taps {1}]
    } -result [list {TILES NAME} "tiles::res_array: bad NAME: a name that no leaf cell has ('$leaf' is a leaf)" {nothing written}]
}

tests::finish
