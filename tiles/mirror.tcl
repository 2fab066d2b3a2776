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
    set pairs {}
    set used {}
    foreach count $ratio {
        lappend pairs [expr {$count / 2}]
        lappend used 0
    }
    set half [tcl::mathop::+ 0 {*}$pairs]

    # Left half
    set left {}
    for {set step 1} {$step <= $half} {incr step} {
        set best [tiles::most_short $pairs $used $step $half]
        lset used $best [expr {[lindex $used $best] + 1}]
        lappend left [expr {$best + 1}]
    }

    # Centre
    set centre {}
    for {set device 0} {$device < $devices} {incr device} {
        if {[lindex $ratio $device] % 2} {
            lappend centre [expr {$device + 1}]
        }
    }
    return [concat $left $centre [lreverse $left]]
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
# tiles::mirror NAME -leaf L -ratio {1 4 ...}
# ============================================================================
# Ports D1 to Dn, G, S and the body B. Drain and source tracks run in metal2
# below the row of leaves, D1 lowest and S nearest the row. The gate strip
# runs in metal1 across the gate pads of the active units. B has no shape of
# its own: the ring that wraps the mirror ties it.

proc tiles::mirror {name args} {
    variable pitch
    variable columns
    set command "tiles::mirror"
    tiles::check_name $command $name
    set options [tiles::options $command $args {-leaf "" -ratio ""} {-leaf -ratio}]
    set leaf [dict get $options -leaf]
    set ratio [dict get $options -ratio]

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
    set units [tcl::mathop::+ {*}$ratio]
    if {$units + 2 > $columns} {
        tiles::fail $command -ratio \
            "at most [expr {$columns - 2}] units in all, as the grid row holds $columns columns with the two dummies"
    }

    set facts [tiles::leaf $leaf]
    set dummy [dict get $facts dummy]
    lassign [tiles::check_leaf_grid $command $leaf] width height
    set devices [llength $ratio]
    set order [concat 0 [tiles::interdigitate $ratio] 0]
    set ring [expr {[dict get $facts polarity] eq "n" ? "psub" : "nwell"}]

    # Tracks and row
    set tracks [expr {$devices + 1}]
    set row_y [expr {$pitch * ($tracks + 1)}]
    set total [expr {[llength $order] * $width}]
    set track_y {}
    for {set track 0} {$track < $tracks} {incr track} {
        lappend track_y [expr {$pitch * $track + $pitch / 2.0}]
    }

    # Leaves
    tiles::new_cell $name
    set column 0
    foreach device $order {
        set x [expr {$column * $width}]
        tiles::place [expr {$device ? $leaf : $dummy}] $x $row_y
        incr column
    }

    # Drain and source tracks
    foreach y $track_y {
        tiles::paint_box metal2 0 [expr {$y - 0.13}] $total [expr {$y + 0.13}]
    }

    # Columns down to the tracks
    set source_track [lindex $track_y end]
    set column 0
    foreach device $order {
        set x [expr {$column * $width}]
        set pins [list S $source_track]
        if {$device} {
            lappend pins D [lindex $track_y [expr {$device - 1}]]
        }
        foreach {pin y} $pins {
            lassign [tiles::leaf_pin $leaf $pin] x0 y0 x1 y1
            set left [expr {$x + $x0}]
            set right [expr {$x + $x1}]
            tiles::paint_box metal1 $left [expr {$y - 0.16}] $right [expr {$row_y + $y0 + 0.2}]
            tiles::via1 [expr {($left + $right) / 2.0}] $y
        }
        incr column
    }

    # Gate strip across the active units
    lassign [tiles::leaf_pin $leaf G] x0 y0 x1 y1
    set first [expr {$width + $x0}]
    set last [expr {($column - 2) * $width + $x1}]
    set gate [list $first [expr {$row_y + $y0}] $last [expr {$row_y + $y1}]]

    # Ports
    set ports {}
    for {set device 1} {$device <= $devices} {incr device} {
        set y [lindex $track_y [expr {$device - 1}]]
        lappend ports [tiles::add_port D$device metal2 \
            [list 0 [expr {$y - 0.13}] $total [expr {$y + 0.13}]]]
    }
    lappend ports [tiles::add_port G metal1 $gate]
    lappend ports [tiles::add_port S metal2 \
        [list 0 [expr {$source_track - 0.13}] $total [expr {$source_track + 0.13}]]]

    # Netlist
    set lines {}
    set index 0
    foreach device $order {
        incr index
        if {$device} {
            lappend lines [tiles::netlist::mos $index $leaf D$device G S B]
        } else {
            lappend lines [tiles::netlist::mos $index $dummy S S S B]
        }
    }
    set port_names {}
    for {set device 1} {$device <= $devices} {incr device} {
        lappend port_names D$device
    }
    lappend port_names G S B
    set spice [tiles::netlist::subckt $name $port_names $lines [list \
        "$name: written by tiles::mirror from its parameters" \
        "-leaf $leaf -ratio {$ratio}" \
        "unit order, 0 a dummy: $order"]]

    set bbox [list 0 0 $total [expr {$row_y + $height}]]
    set result [tiles::finish $name $bbox $ports $spice $ring]
    dict set result order $order
    dict set result ring $ring
    return $result
}
