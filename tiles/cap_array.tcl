# ----------------------------------------------------------------------------
# cap_array.tcl   MIM capacitor array in common centroid with dummies
# ----------------------------------------------------------------------------

namespace eval tiles {
    variable cap_side          16
    variable cap_finger_half   0.15
    variable cap_stub_half     0.23
    variable cap_spine_width   0.46
    variable cap_spine_gap     1.15
}

# ============================================================================
# Shape and placement
# ============================================================================

# Rows and columns of the active rectangle: the factor pair nearest a
# square, rows no more than columns. A total with no such pair within the
# side, as a prime over it, takes the rectangle of fewest rows and columns
# together, then of least area, that leaves an even number of places over.
# Those places become dummies in pairs, so an odd total keeps its centre
# place. Returns {} when no rectangle within the side holds the total.
proc tiles::cap_shape {total side} {
    set rows 1
    for {set divisor 1} {$divisor * $divisor <= $total} {incr divisor} {
        if {$total % $divisor == 0} {
            set rows $divisor
        }
    }
    if {$total / $rows <= $side} {
        return [list $rows [expr {$total / $rows}]]
    }
    set best {}
    for {set rows 1} {$rows <= $side} {incr rows} {
        for {set columns $rows} {$columns <= $side} {incr columns} {
            set places [expr {$rows * $columns}]
            if {$places < $total || ($places - $total) % 2} {
                continue
            }
            set key [list [expr {$rows + $columns}] $places]
            if {![llength $best] || [lindex $key 0] < [lindex $best 0 0]
                    || ([lindex $key 0] == [lindex $best 0 0] && $places < [lindex $best 0 1])} {
                set best [list $key $rows $columns]
            }
        }
    }
    if {![llength $best]} {
        return {}
    }
    return [lrange $best 1 2]
}

# Device of each active place, bottom row first, left to right, 0 for a
# dummy. Places pair with their mirror image through the centre, and each
# pair goes to one device, so every device's centroid is the centre. The one
# odd count, if any, takes the centre place. Places left over by the
# rectangle go as dummies to the pairs farthest from the centre.
#
# Unequal counts put the smaller device on the pairs nearest the centre,
# which gathers its units beside the fewest channels and so keeps its own
# wiring short against its capacitance. Equal counts, and a single device,
# walk the first half of the places row by row, turning at each row end, and
# hand the pairs out by largest shortfall against an even share, which gives
# a checkerboard.
proc tiles::cap_placement {units rows columns} {
    set total [expr {$rows * $columns}]
    set half [expr {$total / 2}]
    set places [lrepeat $total ""]
    set devices [llength $units]

    # Pairs by distance from the centre, nearest first
    set nearest {}
    for {set index 0} {$index < $half} {incr index} {
        set row [expr {$index / $columns}]
        set column [expr {$index % $columns}]
        set distance [expr {(2 * $row - $rows + 1) ** 2 + (2 * $column - $columns + 1) ** 2}]
        lappend nearest [list $index $distance]
    }
    set nearest [lsort -integer -index 1 [lsort -integer -index 0 $nearest]]

    # Dummies over
    set over [expr {($total - [tcl::mathop::+ {*}$units]) / 2}]
    foreach pair [lrange [lreverse $nearest] 0 [expr {$over - 1}]] {
        set index [lindex $pair 0]
        lset places $index 0
        lset places [expr {$total - 1 - $index}] 0
    }

    if {$devices == 2 && [lindex $units 0] != [lindex $units 1]} {
        # Pairs nearest the centre to the smaller device
        set smaller [expr {[lindex $units 0] < [lindex $units 1] ? 1 : 2}]
        set larger [expr {3 - $smaller}]
        set small_pairs [expr {[lindex $units [expr {$smaller - 1}]] / 2}]
        set step 0
        foreach pair $nearest {
            set index [lindex $pair 0]
            if {[lindex $places $index] ne ""} {
                continue
            }
            set device [expr {$step < $small_pairs ? $smaller : $larger}]
            lset places $index $device
            lset places [expr {$total - 1 - $index}] $device
            incr step
        }
    } else {
        # Walk of the first half
        set walk {}
        for {set row 0} {$row * $columns < $half} {incr row} {
            set line {}
            for {set column 0} {$column < $columns} {incr column} {
                set index [expr {$row * $columns + $column}]
                if {$index < $half && [lindex $places $index] eq ""} {
                    lappend line $index
                }
            }
            if {$row % 2} {
                set line [lreverse $line]
            }
            lappend walk {*}$line
        }

        # Pairs by largest shortfall
        foreach index $walk device [tiles::pair_order $units] {
            lset places $index $device
            lset places [expr {$total - 1 - $index}] $device
        }
    }

    # Centre place
    if {$total % 2} {
        set device 0
        foreach count $units {
            incr device
            if {$count % 2} {
                lset places $half $device
            }
        }
    }

    set grid {}
    for {set row 0} {$row < $rows} {incr row} {
        lappend grid [lrange $places [expr {$row * $columns}] [expr {($row + 1) * $columns - 1}]]
    }
    return $grid
}

# One kit MIM line, top plate first as Magic extracts it.
proc tiles::netlist::mim {instance top bottom leaf} {
    set facts [tiles::leaf $leaf]
    return [format "X%s %s %s %s W=%s L=%s" $instance $top $bottom \
        [dict get $facts device] [dict get $facts w] [dict get $facts l]]
}

# ============================================================================
# tiles::cap_array NAME -units {n1 n2}
# ============================================================================
# Ports C1 and C2, the top plates of the devices, in metal4, and BOTTOM, the
# common bottom plate, in metal3. The substrate port B comes from the ring.
#
# Each row of leaves shares one metal3 strip. Between rows runs a channel
# free of metal3, and the channels take turns: the first above the bottom
# dummy row carries a metal4 finger of C1, the next one of C2, and so on.
# Every unit has a channel of its own device on one side, and a stub of the
# same shape joins it to that finger. Fingers of C1 end on a spine left of
# the array, fingers of C2 on a spine right of it. Metal3 bridges join the
# strips across each channel in the dummy column opposite its finger's spine.
# Only the fingers and spines differ between devices, and no metal3 lies
# under them.

proc tiles::cap_array {name args} {
    variable cap_side
    variable cap_finger_half
    variable cap_stub_half
    variable cap_spine_width
    variable cap_spine_gap
    set command "tiles::cap_array"
    tiles::check_name $command $name
    set options [tiles::options $command $args {-units ""} {-units}]
    set units [dict get $options -units]

    # Parameters
    if {[catch {llength $units} devices] || $devices < 1} {
        tiles::fail $command -units "a list of one or two whole numbers of at least 1"
    }
    if {$devices > 2} {
        tiles::fail $command -units \
            "one or two counts, as the top plates are wired as two metal4 combs, not $devices"
    }
    # Decimal digits only: Tcl reads 010 as octal and 0x10 as hexadecimal.
    foreach count $units {
        if {![regexp {^[1-9][0-9]*$} $count]} {
            tiles::fail $command -units "whole numbers of at least 1 in decimal, not '$count'"
        }
    }
    set total [tcl::mathop::+ {*}$units]
    set most [expr {$cap_side * $cap_side}]
    if {$total > $most} {
        tiles::fail $command -units \
            "at most $most units in all, as the array holds at most $cap_side units a side, not $total"
    }
    set odd [lmap count $units {expr {$count % 2 ? $count : [continue]}}]
    if {[llength $odd] > 1} {
        tiles::fail $command -units \
            "at most one odd count: [join $odd { and }] are both odd, so the $total places have\
             no centre place, and an odd count is centred only on that place"
    }
    set shape [tiles::cap_shape $total $cap_side]
    if {![llength $shape]} {
        set largest [expr {$cap_side % 2 ? $cap_side : $cap_side - 1}]
        tiles::fail $command -units \
            "at most [expr {$largest * $largest}] units for an odd total, as its odd count needs\
             a centre place and the largest array of at most $cap_side units a side with one is\
             $largest x $largest, not $total"
    }
    lassign $shape rows columns

    set leaf cap_unit
    set dummy [dict get [tiles::leaf $leaf] dummy]
    lassign [dict get [tiles::leaf $leaf] size] width height
    lassign [tiles::leaf_pin $leaf C] pad_x0 pad_y0 pad_x1 pad_y1
    lassign [tiles::leaf_pin $leaf B] - strip_y0 - strip_y1

    # Placement with its dummy ring
    set active [tiles::cap_placement $units $rows $columns]
    set across [expr {$columns + 2}]
    set up [expr {$rows + 2}]
    set placement [list [lrepeat $across 0]]
    foreach line $active {
        lappend placement [concat 0 $line 0]
    }
    lappend placement [lrepeat $across 0]

    # Leaves
    tiles::new_cell $name
    set row 0
    foreach line $placement {
        set column 0
        foreach device $line {
            tiles::place [expr {$device ? $leaf : $dummy}] \
                [expr {$column * $width}] [expr {$row * $height}]
            incr column
        }
        incr row
    }

    # Stubs to the channel of each unit's device
    set reach [dict create]
    set row 0
    foreach line $placement {
        set column 0
        foreach device $line {
            if {$device} {
                set channel [expr {[tiles::cap_channel_device $row $devices] == $device
                                   ? $row : $row + 1}]
                set x [expr {$column * $width + $width / 2.0}]
                set x0 [expr {$x - $cap_stub_half}]
                set x1 [expr {$x + $cap_stub_half}]
                if {$channel == $row} {
                    tiles::paint_box metal4 $x0 [expr {$channel * $height - $cap_finger_half}] \
                        $x1 [expr {$row * $height + $pad_y0}]
                } else {
                    tiles::paint_box metal4 $x0 [expr {$row * $height + $pad_y1}] \
                        $x1 [expr {$channel * $height + $cap_finger_half}]
                }
                dict lappend reach $channel $x0 $x1
            }
            incr column
        }
        incr row
    }

    # Spines
    set array_width [expr {$across * $width}]
    set spine_x [list \
        1 [list [expr {-$cap_spine_gap - $cap_spine_width}] [expr {-$cap_spine_gap}]] \
        2 [list [expr {$array_width + $cap_spine_gap}] \
                [expr {$array_width + $cap_spine_gap + $cap_spine_width}]]]
    set spine_y [dict create]
    foreach channel [lsort -integer [dict keys $reach]] {
        set device [tiles::cap_channel_device $channel $devices]
        set y [expr {$channel * $height}]
        if {![dict exists $spine_y $device]} {
            dict set spine_y $device [expr {$y - $cap_finger_half}]
        }
        dict set spine_y $device [list [lindex [dict get $spine_y $device] 0] \
            [expr {$y + $cap_finger_half}]]
    }

    # Fingers from the spines
    dict for {channel xs} $reach {
        set device [tiles::cap_channel_device $channel $devices]
        set y [expr {$channel * $height}]
        lassign [dict get $spine_x $device] sx0 sx1
        if {$device == 1} {
            set x0 $sx0
            set x1 [tcl::mathfunc::max {*}$xs]
        } else {
            set x0 [tcl::mathfunc::min {*}$xs]
            set x1 $sx1
        }
        tiles::paint_box metal4 $x0 [expr {$y - $cap_finger_half}] $x1 [expr {$y + $cap_finger_half}]
    }

    # Bridges across the channels
    for {set channel 1} {$channel < $up} {incr channel} {
        set column [expr {[tiles::cap_channel_device $channel 2] == 1 ? $across - 1 : 0}]
        tiles::paint_box metal3 [expr {$column * $width}] [expr {($channel - 1) * $height + $strip_y1}] \
            [expr {($column + 1) * $width}] [expr {$channel * $height + $strip_y0}]
    }

    # Ports
    set ports {}
    set port_names {}
    for {set device 1} {$device <= $devices} {incr device} {
        lassign [dict get $spine_x $device] x0 x1
        lassign [dict get $spine_y $device] y0 y1
        lappend ports [tiles::add_port C$device metal4 [list $x0 $y0 $x1 $y1]]
        lappend port_names C$device
    }
    lappend ports [tiles::add_port BOTTOM metal3 [list 0 $strip_y0 $width $strip_y1]]
    lappend port_names BOTTOM

    # Netlist
    set lines {}
    set index 0
    foreach line $placement {
        foreach device $line {
            incr index
            if {$device} {
                lappend lines [tiles::netlist::mim $index C$device BOTTOM $leaf]
            } else {
                lappend lines [tiles::netlist::mim $index BOTTOM BOTTOM $dummy]
            }
        }
    }
    set spice [tiles::netlist::subckt $name $port_names $lines [list \
        "$name: written by tiles::cap_array from its parameters" \
        "-units {$units}" \
        "placement, bottom row first, 0 a dummy: [join [lmap line $placement {string cat "{$line}"}] { }]"]]

    set left [lindex [dict get $spine_x 1] 0]
    set right [expr {$devices == 2 ? [lindex [dict get $spine_x 2] 1] : $array_width}]
    set bbox [list $left 0 $right [expr {$up * $height}]]
    set result [tiles::finish $name $bbox $ports $spice psub]
    dict set result placement $placement
    dict set result ring psub
    return $result
}

# Device whose finger runs in a channel, counted from the array's bottom
# edge. With one device its fingers run in the odd channels only.
proc tiles::cap_channel_device {channel devices} {
    if {$channel % 2} {
        return 1
    }
    return [expr {$devices == 2 ? 2 : 0}]
}
