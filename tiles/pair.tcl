# ----------------------------------------------------------------------------
# pair.tcl   common-centroid differential pair with dummy ends
# ----------------------------------------------------------------------------

namespace eval tiles {
    variable pair_columns 72
    variable patterns {
        ABBA      {ABBA}
        ABBA/BAAB {ABBA BAAB}
    }
}

# ============================================================================
# Unit order
# ============================================================================
# Each row repeats its four-unit group. ABBA and BAAB are each symmetric
# about their own centre, so every row, and so the whole pair, has the
# centroids of A and B on the centre of the row.

proc tiles::pair_rows {units pattern} {
    variable patterns
    set groups [dict get $patterns $pattern]
    set rows {}
    set repeats [expr {2 * $units / (4 * [llength $groups])}]
    foreach group $groups {
        set row {}
        for {set repeat 0} {$repeat < $repeats} {incr repeat} {
            lappend row {*}[split $group ""]
        }
        lappend rows [concat 0 $row 0]
    }
    return $rows
}

# ============================================================================
# tiles::pair NAME -leaf L -units N -pattern P
# ============================================================================
# Ports DA, DB, GA, GB, S and the body B. Each row has its drain and source
# tracks in metal2 on the side away from the gates, DA farthest and S nearest.
# In two rows the second row is turned upside down, so both rows face one
# channel of gate tracks. Metal1 columns left of the rows join the two rows'
# drain and source tracks. B has no shape of its own: the ring ties it.

proc tiles::pair {name args} {
    variable pitch
    variable patterns
    variable pair_columns
    set command "tiles::pair"
    tiles::check_name $command $name
    set options [tiles::options $command $args {-leaf "" -units "" -pattern ""} \
        {-leaf -units -pattern}]
    set leaf    [dict get $options -leaf]
    set units   [dict get $options -units]
    set pattern [dict get $options -pattern]

    # Parameters
    tiles::check_mos_leaf $command $leaf
    if {![dict exists $patterns $pattern]} {
        tiles::fail $command -pattern "one of [join [dict keys $patterns] {, }]"
    }
    # Decimal digits only: Tcl reads 010 as octal and 0x10 as hexadecimal.
    if {![regexp {^[1-9][0-9]*$} $units]} {
        tiles::fail $command -units "a whole number of at least 1 in decimal, not '$units'"
    }
    set row_count [llength [dict get $patterns $pattern]]
    set step [expr {2 * $row_count}]
    if {$units % $step} {
        tiles::fail $command -units \
            "a multiple of $step, so that $pattern centres both devices, not $units"
    }
    set row_units [expr {2 * $units / $row_count}]
    if {$row_units + 2 > $pair_columns} {
        tiles::fail $command -units \
            "at most [expr {($pair_columns - 2) * $row_count / 2}] units a device with $pattern,\
            as a row holds $pair_columns columns with its two dummies"
    }

    set facts [tiles::leaf $leaf]
    set dummy [dict get $facts dummy]
    lassign [tiles::check_leaf_grid $command $leaf] width height
    set ring [expr {[dict get $facts polarity] eq "n" ? "psub" : "nwell"}]
    set rows [tiles::pair_rows $units $pattern]

    # Frame
    # Each row has its own two gate tracks in the channel, so that no gate
    # strap of one row meets a strap of the other, and the rows' tracks are
    # joined left of the rows.
    set nets    {DA DB S}
    set gates   {GA GB}
    set joins   [expr {$row_count > 1 ? [llength $nets] + [llength $gates] : 0}]
    set row_x   [expr {$joins ? 0.69 * ($joins + 1) : 0}]
    set total   [expr {$row_x + ($row_units + 2) * $width}]
    set bottom_y [expr {$pitch * ([llength $nets] + 1)}]
    set channel_y [expr {$bottom_y + $height}]
    set gate_y  [dict create]
    dict set gate_y 0 GA [expr {$channel_y + $pitch}]
    dict set gate_y 0 GB [expr {$channel_y + 2 * $pitch}]
    dict set gate_y 1 GB [expr {$channel_y + 4 * $pitch}]
    dict set gate_y 1 GA [expr {$channel_y + 5 * $pitch}]
    set top_y   [expr {$channel_y + ($row_count > 1 ? 6 : 3) * $pitch}]
    set track_y [dict create]
    set index 0
    foreach net $nets {
        dict set track_y 0 $net [expr {$pitch * $index + $pitch / 2.0}]
        dict set track_y 1 $net [expr {$top_y + $height + $pitch * ([llength $nets] - $index) - $pitch / 2.0}]
        incr index
    }
    if {$row_count > 1} {
        set cell_top [expr {$top_y + $height + $pitch * ([llength $nets] + 1)}]
    } else {
        set cell_top $top_y
    }

    tiles::new_cell $name
    if {$ring eq "nwell"} {
        tiles::paint_box nwell $row_x $bottom_y $total [expr {$row_count > 1 ? $top_y + $height : $channel_y}]
    }

    # Rows
    set instance 0
    set lines {}
    set row_index 0
    foreach row $rows {
        set flipped [expr {$row_index == 1}]
        set row_y [expr {$flipped ? $top_y : $bottom_y}]
        set column 0
        foreach unit $row {
            set x [expr {$row_x + $column * $width}]
            set cell [expr {$unit eq "0" ? $dummy : $leaf}]
            tiles::place $cell $x $row_y $flipped

            # Drain and source columns to the tracks
            set pins [list S S]
            if {$unit ne "0"} {
                lappend pins D D$unit
            }
            foreach {pin net} $pins {
                lassign [tiles::leaf_pin_placed $leaf $pin $x $row_y $height $flipped] x0 y0 x1 y1
                set y [dict get $track_y $row_index $net]
                set middle [expr {($x0 + $x1) / 2.0}]
                if {$flipped} {
                    tiles::paint_box metal1 $x0 [expr {$y1 - 0.2}] $x1 [expr {$y + 0.16}]
                } else {
                    tiles::paint_box metal1 $x0 [expr {$y - 0.16}] $x1 [expr {$y0 + 0.2}]
                }
                tiles::via1 $middle $y
            }

            # Gate to its track
            if {$unit ne "0"} {
                lassign [tiles::leaf_pin_placed $leaf G $x $row_y $height $flipped] x0 y0 x1 y1
                set y [dict get $gate_y $row_index G$unit]
                if {$flipped} {
                    tiles::paint_box metal1 $x0 [expr {$y - 0.16}] $x1 $y1
                } else {
                    tiles::paint_box metal1 $x0 $y0 $x1 [expr {$y + 0.16}]
                }
                tiles::via1 [expr {($x0 + $x1) / 2.0}] $y
            }

            # Netlist line
            incr instance
            if {$unit eq "0"} {
                lappend lines [tiles::netlist::mos $instance $dummy S S S B]
            } else {
                lappend lines [tiles::netlist::mos $instance $leaf D$unit G$unit S B]
            }
            incr column
        }
        incr row_index
    }

    # Tracks
    for {set row 0} {$row < $row_count} {incr row} {
        foreach net $nets {
            set y [dict get $track_y $row $net]
            tiles::paint_box metal2 0 [expr {$y - 0.13}] $total [expr {$y + 0.13}]
        }
    }
    for {set row 0} {$row < $row_count} {incr row} {
        foreach net $gates {
            set y [dict get $gate_y $row $net]
            set start [expr {$joins ? 0 : $row_x}]
            tiles::paint_box metal2 $start [expr {$y - 0.13}] $total [expr {$y + 0.13}]
        }
    }

    # Columns joining the rows' tracks
    if {$joins} {
        set index 0
        foreach net [concat $nets $gates] {
            set x [expr {0.69 * ($index + 1)}]
            if {$net in $gates} {
                set low  [dict get $gate_y 0 $net]
                set high [dict get $gate_y 1 $net]
            } else {
                set low  [dict get $track_y 0 $net]
                set high [dict get $track_y 1 $net]
            }
            tiles::paint_box metal1 [expr {$x - 0.16}] [expr {$low - 0.16}] \
                [expr {$x + 0.16}] [expr {$high + 0.16}]
            tiles::via1 $x $low
            tiles::via1 $x $high
            incr index
        }
    }

    # Ports
    set ports {}
    foreach net {DA DB} {
        set y [dict get $track_y 0 $net]
        lappend ports [tiles::add_port $net metal2 [list 0 [expr {$y - 0.13}] $total [expr {$y + 0.13}]]]
    }
    foreach net $gates {
        set y [dict get $gate_y 0 $net]
        lappend ports [tiles::add_port $net metal2 [list $row_x [expr {$y - 0.13}] $total [expr {$y + 0.13}]]]
    }
    set y [dict get $track_y 0 S]
    lappend ports [tiles::add_port S metal2 [list 0 [expr {$y - 0.13}] $total [expr {$y + 0.13}]]]

    # Netlist
    set order {}
    foreach row $rows {
        lappend order [join $row ""]
    }
    set spice [tiles::netlist::subckt $name {DA DB GA GB S B} $lines [list \
        "$name: written by tiles::pair from its parameters" \
        "-leaf $leaf -units $units -pattern $pattern" \
        "unit order by row, 0 a dummy: $order"]]

    set bbox [list 0 0 $total $cell_top]
    set result [tiles::finish $name $bbox $ports $spice $ring]
    dict set result rows $rows
    dict set result ring $ring
    return $result
}

# A leaf pin's rectangle once the leaf is placed at x, y, turned upside down
# within its own box when flipped.
proc tiles::leaf_pin_placed {leaf pin x y height flipped} {
    lassign [tiles::leaf_pin $leaf $pin] x0 y0 x1 y1
    if {$flipped} {
        return [list [expr {$x + $x0}] [expr {$y + $height - $y1}] \
                     [expr {$x + $x1}] [expr {$y + $height - $y0}]]
    }
    return [list [expr {$x + $x0}] [expr {$y + $y0}] [expr {$x + $x1}] [expr {$y + $y1}]]
}
