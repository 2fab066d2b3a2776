# ----------------------------------------------------------------------------
# mirror.tcl   interdigitated current mirror with dummy ends
# ----------------------------------------------------------------------------

# ============================================================================
# Unit order
# ============================================================================
# Each device puts half its units on each side of the centre, mirrored, so
# its centroid falls on the centre. The left half is spread by largest
# shortfall against an even share. Devices with an odd count share the
# centre, in the order given.

proc tiles::interdigitate {ratio} {
    set devices [llength $ratio]
    set left    [tiles::pair_order $ratio]

    # Centre
    set centre {}
    for {set device 0} {$device < $devices} {incr device} {
        if {[lindex $ratio $device] % 2} {
            lappend centre [expr {$device + 1}]
        }
    }
    return [concat $left $centre [lreverse $left]]
}

# Device numbers, from 1, for each pair of places in turn, each pair going
# to the device furthest behind an even share of the pairs.
proc tiles::pair_order {ratio} {
    set pairs {}
    set used  {}
    foreach count $ratio {
        lappend pairs [expr {$count / 2}]
        lappend used 0
    }
    set half [tcl::mathop::+ 0 {*}$pairs]
    set order {}
    for {set step 1} {$step <= $half} {incr step} {
        set best [tiles::most_short $pairs $used $step $half]
        lset used $best [expr {[lindex $used $best] + 1}]
        lappend order [expr {$best + 1}]
    }
    return $order
}

# The device furthest behind an even share of places at a step, of those
# with places left; the first such device on a tie.
proc tiles::most_short {counts used step total} {
    set best -1
    set best_shortfall -1e9
    set device 0
    foreach count $counts placed $used {
        if {$placed < $count} {
            set shortfall [expr {double($step) * $count / $total - $placed}]
            if {$shortfall > $best_shortfall + 1e-9} {
                set best $device
                set best_shortfall $shortfall
            }
        }
        incr device
    }
    return $best
}

# ============================================================================
# Places in rows
# ============================================================================
# Each place pairs with its image through the array's centre, and each pair
# goes to one device, so every device's centroid is the centre in both
# directions. A row holds the fewest places that leave an even number over,
# and those pads go in pairs to the row ends, outer rows first, as dummies.
# The first half of the places is handed out row by row by largest
# shortfall against an even share. The one odd count, if any, takes the
# centre place. Rows are listed bottom first, without their end dummies.

proc tiles::mirror_places {command ratio rows} {
    variable columns
    set units [tcl::mathop::+ {*}$ratio]
    set odd [lmap count $ratio {expr {$count % 2 ? $count : [continue]}}]
    if {[llength $odd] > 1} {
        tiles::fail $command -rows \
            "1 for a ratio with more than one odd count ([join $odd { and }]), as in more rows\
             only one odd count can take the centre place"
    }
    if {[llength $odd] && $rows % 2 == 0} {
        tiles::fail $command -rows \
            "an odd number of rows, as the odd count $odd needs the centre place, which $rows rows lack"
    }

    # Places a row
    set across [expr {($units + $rows - 1) / $rows}]
    while {($rows * $across - $units) % 2} {
        incr across
    }
    if {$across + 2 > $columns} {
        tiles::fail $command -rows \
            "enough rows that each holds at most [expr {$columns - 2}] units with its two dummies;\
             $rows rows of $units units need $across places a row"
    }
    set total [expr {$rows * $across}]
    set places [lrepeat $total ""]

    # Pads at the row ends
    set pads [expr {$total - $units}]
    set outer {}
    for {set step 0} {$step < ($rows + 1) / 2} {incr step} {
        lappend outer $step
        if {$rows - 1 - $step != $step} {
            lappend outer [expr {$rows - 1 - $step}]
        }
    }
    for {set depth 0} {$pads > 0 && $depth < $across} {incr depth} {
        foreach row $outer {
            foreach column [list $depth [expr {$across - 1 - $depth}]] {
                set index [expr {$row * $across + $column}]
                set image [expr {$total - 1 - $index}]
                if {$pads > 0 && $index != $image && [lindex $places $index] eq ""} {
                    lset places $index 0
                    lset places $image 0
                    incr pads -2
                }
            }
        }
    }
    for {set row 0} {$row < $rows} {incr row} {
        set line [lrange $places [expr {$row * $across}] [expr {($row + 1) * $across - 1}]]
        if {[llength [lsearch -all -exact $line ""]] == 0} {
            tiles::fail $command -rows \
                "fewer rows, as $units units in $rows rows leave a row without a unit"
        }
    }

    # Pairs by largest shortfall
    set order [tiles::pair_order $ratio]
    set step  0
    for {set index 0} {2 * $index + 1 < $total} {incr index} {
        if {[lindex $places $index] ne ""} {
            continue
        }
        set device [lindex $order $step]
        lset places $index $device
        lset places [expr {$total - 1 - $index}] $device
        incr step
    }

    # Centre place
    if {[llength $odd]} {
        lset places [expr {$total / 2}] [expr {[lsearch -exact $ratio [lindex $odd 0]] + 1}]
    }

    set lines {}
    for {set row 0} {$row < $rows} {incr row} {
        lappend lines [lrange $places [expr {$row * $across}] [expr {($row + 1) * $across - 1}]]
    }
    return $lines
}

# ============================================================================
# tiles::mirror NAME -leaf L -ratio {1 4 ...} -rows R
# ============================================================================
# Ports D1 to Dn, G, S and the body B. Each row has its drain and source
# tracks in metal2 below its leaves, D1 lowest and S nearest the row, and a
# gate strip in metal1 across the gate pads of its active units. A row has
# no track for a device with no unit in it. In more than one row, a metal2
# gate track lies over each strip, and metal1 columns left of the rows join
# the rows' tracks. Ports lie on the lowest row that holds the net. B has no
# shape of its own: the ring that wraps the mirror ties it.

proc tiles::mirror {name args} {
    variable pitch
    variable columns
    set command "tiles::mirror"
    tiles::check_name $command $name
    set options [tiles::options $command $args {-leaf "" -ratio "" -rows 1} {-leaf -ratio}]
    set leaf  [dict get $options -leaf]
    set ratio [dict get $options -ratio]
    set rows  [dict get $options -rows]

    # Parameters
    tiles::check_mos_leaf $command $leaf
    if {[catch {llength $ratio} length] || $length < 2} {
        tiles::fail $command -ratio "a list of two or more whole numbers of at least 1"
    }
    # Decimal digits only: Tcl reads 010 as octal and 0x10 as hexadecimal.
    foreach count $ratio {
        if {![regexp {^[1-9][0-9]*$} $count]} {
            tiles::fail $command -ratio "whole numbers of at least 1 in decimal, not '$count'"
        }
    }
    if {![regexp {^[1-9][0-9]*$} $rows]} {
        tiles::fail $command -rows "a whole number of rows of at least 1 in decimal, not '$rows'"
    }
    set units [tcl::mathop::+ {*}$ratio]
    if {$rows == 1 && $units + 2 > $columns} {
        tiles::fail $command -ratio \
            "at most [expr {$columns - 2}] units in all, as the grid row holds $columns columns with\
             the two dummies; -rows spreads more units over more rows"
    }

    set facts [tiles::leaf $leaf]
    set dummy [dict get $facts dummy]
    lassign [tiles::check_leaf_grid $command $leaf] width height
    set devices [llength $ratio]
    if {$rows == 1} {
        set placement [list [concat 0 [tiles::interdigitate $ratio] 0]]
    } else {
        set placement [lmap line [tiles::mirror_places $command $ratio $rows] {concat 0 $line 0}]
    }
    set ring [expr {[dict get $facts polarity] eq "n" ? "psub" : "nwell"}]

    # Frame
    set tracks [expr {$devices + 1}]
    set nets {}
    for {set device 1} {$device <= $devices} {incr device} {
        lappend nets D$device
    }
    lappend nets S
    set joins [expr {$rows > 1 ? $tracks + 1 : 0}]
    set row_x [expr {$joins ? 0.69 * ($joins + 1) : 0}]
    set total [expr {$row_x + [llength [lindex $placement 0]] * $width}]
    set band  [expr {$pitch * ($tracks + 1) + $height + $pitch}]
    lassign [tiles::leaf_pin $leaf G] gate_x0 gate_y0 gate_x1 gate_y1
    set gate_centre [expr {($gate_y0 + $gate_y1) / 2.0}]

    tiles::new_cell $name
    set lines  {}
    set index  0
    set places [dict create]
    set gates  {}
    set row 0
    foreach line $placement {
        set base  [expr {$row * $band}]
        set row_y [expr {$base + $pitch * ($tracks + 1)}]
        set track_y [dict create]
        set track 0
        foreach net $nets {
            dict set track_y $net [expr {$base + $pitch * $track + $pitch / 2.0}]
            incr track
        }

        # Leaves and their columns down to the tracks
        set reach [dict create]
        set active {}
        set column 0
        foreach device $line {
            set x [expr {$row_x + $column * $width}]
            tiles::place [expr {$device ? $leaf : $dummy}] $x $row_y
            set pins [list S S]
            if {$device} {
                lappend pins D D$device
                lappend active $x
            }
            foreach {pin net} $pins {
                set y [dict get $track_y $net]
                lassign [tiles::leaf_pin $leaf $pin] x0 y0 x1 y1
                set left [expr {$x + $x0}]
                set right [expr {$x + $x1}]
                set middle [expr {($left + $right) / 2.0}]
                tiles::paint_box metal1 $left [expr {$y - 0.16}] $right [expr {$row_y + $y0 + 0.2}]
                tiles::via1 $middle $y
                dict set reach $net [expr {$middle + 0.16}]
            }

            # Netlist line
            incr index
            if {$device} {
                lappend lines [tiles::netlist::mos $index $leaf D$device G S B]
            } else {
                lappend lines [tiles::netlist::mos $index $dummy S S S B]
            }
            incr column
        }

        # Tracks of the nets in this row. In more rows a track ends at its
        # last via, so that a drain of few units carries little wire, as the
        # reset element's drain on the CSA input does.
        foreach net $nets {
            if {![dict exists $reach $net]} {
                continue
            }
            set y [dict get $track_y $net]
            set end [expr {$rows > 1 ? [dict get $reach $net] : $total}]
            set rect [list 0 [expr {$y - 0.13}] $end [expr {$y + 0.13}]]
            tiles::paint_box metal2 {*}$rect
            dict lappend places $net [list $y $rect]
        }

        # Gate strip across the active units
        set strip [list [expr {[lindex $active 0] + $gate_x0}] [expr {$row_y + $gate_y0}] \
                        [expr {[lindex $active end] + $gate_x1}] [expr {$row_y + $gate_y1}]]
        tiles::paint_box metal1 {*}$strip
        lappend gates $strip
        if {$rows > 1} {
            set y [expr {$row_y + $gate_centre}]
            set rect [list 0 [expr {$y - 0.13}] [lindex $strip 2] [expr {$y + 0.13}]]
            tiles::paint_box metal2 {*}$rect
            foreach x $active {
                tiles::via1 [expr {$x + ($gate_x0 + $gate_x1) / 2.0}] $y
            }
            dict lappend places G [list $y $rect]
        }
        incr row
    }

    # Columns joining the rows' tracks
    if {$joins} {
        set step 0
        foreach net [concat $nets G] {
            incr step
            set found [dict get $places $net]
            if {[llength $found] < 2} {
                continue
            }
            set x [expr {0.69 * $step}]
            set low [lindex $found 0 0]
            set high [lindex $found end 0]
            tiles::paint_box metal1 [expr {$x - 0.16}] [expr {$low - 0.16}] \
                [expr {$x + 0.16}] [expr {$high + 0.16}]
            foreach place $found {
                tiles::via1 $x [lindex $place 0]
            }
        }
    }

    # Ports
    set ports {}
    for {set device 1} {$device <= $devices} {incr device} {
        lappend ports [tiles::add_port D$device metal2 [lindex [dict get $places D$device] 0 1]]
    }
    lappend ports [tiles::add_port G metal1 [lindex $gates 0]]
    lappend ports [tiles::add_port S metal2 [lindex [dict get $places S] 0 1]]

    # Netlist
    set port_names [concat [lrange $nets 0 end-1] G S B]
    set order [concat {*}$placement]
    if {$rows == 1} {
        set comments [list "-leaf $leaf -ratio {$ratio}" "unit order, 0 a dummy: $order"]
    } else {
        set comments [list "-leaf $leaf -ratio {$ratio} -rows $rows" \
            "unit order by row, bottom first, 0 a dummy: [join [lmap line $placement {string cat "{$line}"}] { }]"]
    }
    set spice [tiles::netlist::subckt $name $port_names $lines [concat \
        [list "$name: written by tiles::mirror from its parameters"] $comments]]

    set top [expr {($rows - 1) * $band + $pitch * ($tracks + 1) + $height}]
    set bbox [list 0 0 $total $top]
    set result [tiles::finish $name $bbox $ports $spice $ring]
    dict set result order $order
    dict set result rows $placement
    dict set result ring $ring
    return $result
}
