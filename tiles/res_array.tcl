# ----------------------------------------------------------------------------
# res_array.tcl   tapped string of resistor segments with dummy ends
# ----------------------------------------------------------------------------

namespace eval tiles {
    variable res_rows 8
}

# ============================================================================
# Rows
# ============================================================================
# The longest row is the largest odd count that fits tiles::columns beside
# the two dummies, which take two columns each, and the leaf's own longest
# row where the table gives one. Every row but the last holds the same odd
# count, so that each of those rows ends at its top edge, right under the
# start of the next row.

proc tiles::res_row_limit {{leaf res_seg}} {
    variable columns
    set limit [expr {$columns - 4}]
    set facts [tiles::leaf $leaf]
    if {[dict exists $facts longest_row]} {
        set limit [expr {min($limit, [dict get $facts longest_row])}]
    }
    if {$limit % 2 == 0} {
        incr limit -1
    }
    return $limit
}

proc tiles::res_row_counts {segments {leaf res_seg}} {
    set limit [tiles::res_row_limit $leaf]
    set rows [expr {($segments + $limit - 1) / $limit}]
    if {$rows == 1} {
        return [list $segments]
    }
    set length [expr {($segments + $rows - 1) / $rows}]
    if {$length % 2 == 0} {
        incr length
    }
    set counts {}
    set left $segments
    while {$left > 0} {
        set count [expr {min($length, $left)}]
        lappend counts $count
        incr left -$count
    }
    return $counts
}

# Placement of every segment: {row column up} by segment number from 1.
# Even rows run left to right from column 1 and odd rows back from the
# column where the row below ended. Odd places in a row run up.
proc tiles::res_places {counts} {
    set places {}
    set last 0
    set row 0
    foreach count $counts {
        for {set step 1} {$step <= $count} {incr step} {
            if {$row % 2 == 0} {
                set column $step
            } else {
                set column [expr {$last - $step + 1}]
            }
            lappend places [list $row $column [expr {$step % 2}]]
        }
        if {$row % 2 == 0} {
            set last $count
        }
        incr row
    }
    return $places
}

# ============================================================================
# Leaf
# ============================================================================

proc tiles::check_res_leaf {command leaf} {
    tiles::check_leaf_kind $command $leaf res "a resistor leaf"
}

# ============================================================================
# tiles::res_array NAME -segments N -taps {t1 t2 ...} -leaf res_seg|res_nd
# ============================================================================
# Ports A, T1 to Tk, Z and the body B. Each of A, the taps and Z has a
# metal2 track across the whole array, in the channel under or over the row
# edge where its node lies. A tap equal to the segment count is Z's node:
# its label sits on Z's track and the netlist names that net Z. B has no
# shape of its own: the dummies tap the substrate and the psub ring ties it.

proc tiles::res_array {name args} {
    variable pitch
    variable res_rows
    set command "tiles::res_array"
    tiles::check_name $command $name
    set options [tiles::options $command $args \
        {-segments "" -taps "" -leaf res_seg} {-segments -taps}]
    set segments [dict get $options -segments]
    set taps [dict get $options -taps]
    set segment_leaf [dict get $options -leaf]

    # Leaf, which sets the longest row
    tiles::check_res_leaf $command $segment_leaf
    tiles::check_leaf_grid $command $segment_leaf
    set row_limit [tiles::res_row_limit $segment_leaf]

    # Segment count, in decimal: Tcl reads 010 as octal and 0x10 as hexadecimal.
    set most [expr {$res_rows * $row_limit}]
    if {![regexp {^[1-9][0-9]*$} $segments]} {
        tiles::fail $command -segments "a whole number from 1 to $most in decimal, not '$segments'"
    }
    if {$segments > $most} {
        tiles::fail $command -segments \
            "at most $most segments ($res_rows rows of $row_limit), not $segments"
    }

    # Taps
    if {[catch {llength $taps} length] || $length < 1} {
        tiles::fail $command -taps "a list of one or more segment counts from 1 to $segments"
    }
    set previous 0
    foreach tap $taps {
        if {![regexp {^[1-9][0-9]*$} $tap]} {
            tiles::fail $command -taps "whole numbers from 1 to $segments in decimal, not '$tap'"
        }
        if {$tap > $segments} {
            tiles::fail $command -taps \
                "counts of at most $segments, the last segment, not $tap"
        }
        if {$tap <= $previous} {
            tiles::fail $command -taps \
                "counts in increasing order, each once, not $previous then $tap"
        }
        set previous $tap
    }

    # Leaves and rows
    set dummy_leaf [dict get [tiles::leaf $segment_leaf] dummy]
    lassign [dict get [tiles::leaf $segment_leaf] size] width height
    set dummy_width [lindex [dict get [tiles::leaf $dummy_leaf] size] 0]
    lassign [tiles::leaf_pin $segment_leaf R0] pin_x0 bottom_y0 pin_x1 bottom_y1
    lassign [tiles::leaf_pin $segment_leaf R1] - top_y0 - top_y1
    set pin_x [expr {($pin_x0 + $pin_x1) / 2.0}]
    set counts [tiles::res_row_counts $segments $segment_leaf]
    set rows [llength $counts]
    set row_length [lindex $counts 0]
    set places [tiles::res_places $counts]
    set total [expr {2 * $dummy_width + $row_length * $width}]

    # Node after each segment, by segment number from 0 (A)
    set node_names [dict create 0 A $segments Z]
    set index 0
    foreach tap $taps {
        incr index
        if {$tap != $segments} {
            dict set node_names $tap T$index
        }
    }

    # Where each port's node lies: {channel group x row edge}. The group is
    # lower for a node on the top edge of the row under the channel and
    # upper for one on the bottom edge of the row over it. A node between
    # two segments of a row lies on their column boundary, any other on its
    # segment's centre line. Edge is the y of the pad edge from the row's
    # origin.
    set nodes [dict create]
    foreach after [lsort -integer [dict keys $node_names]] {
        set port [dict get $node_names $after]
        if {$after == 0} {
            lassign [lindex $places 0] row column up
            dict set nodes $port [list 0 upper [expr {$dummy_width + ($column - 1) * $width + $pin_x}] \
                $row $bottom_y0]
            continue
        }
        lassign [lindex $places [expr {$after - 1}]] row column up
        set x [expr {$dummy_width + ($column - 1) * $width + $pin_x}]
        if {$after < $segments} {
            lassign [lindex $places $after] next_row next_column
            if {$next_row == $row} {
                set x [expr {$x + ($next_column - $column) * $width / 2.0}]
            }
        }
        if {$up} {
            dict set nodes $port [list [expr {$row + 1}] lower $x $row $top_y1]
        } else {
            dict set nodes $port [list $row upper $x $row $bottom_y0]
        }
    }

    # Tracks: each channel holds its lower group, a free slot when both
    # groups are there, then its upper group. Risers of the two groups may
    # share a column boundary, so the lower group's end below the upper
    # group's and the free slot keeps their vias apart.
    set channel_tracks {}
    for {set channel 0} {$channel <= $rows} {incr channel} {
        set lower {}
        set upper {}
        dict for {port place} $nodes {
            lassign $place at group
            if {$at != $channel} {
                continue
            }
            if {$group eq "lower"} {
                lappend lower $port
            } else {
                lappend upper $port
            }
        }
        set slots $lower
        if {[llength $lower] && [llength $upper]} {
            lappend slots ""
        }
        lappend channel_tracks [concat $slots $upper]
    }

    # Row and channel heights
    set channel_y {}
    set row_y {}
    set y 0
    foreach slots $channel_tracks {
        lappend channel_y $y
        set y [expr {$y + $pitch * ([llength $slots] + 1)}]
        if {[llength $row_y] < $rows} {
            lappend row_y $y
            set y [expr {$y + $height}]
        }
    }
    set top $y
    set track_y [dict create]
    foreach slots $channel_tracks start $channel_y {
        set slot 0
        foreach port $slots {
            incr slot
            if {$port ne ""} {
                dict set track_y $port [expr {$start + $pitch * $slot}]
            }
        }
    }

    # Leaves
    tiles::new_cell $name
    set order {}
    for {set row 0} {$row < $rows} {incr row} {
        set row_places [lsearch -all -index 0 $places $row]
        set columns {}
        foreach place $row_places {
            lappend columns [lindex $places $place 1]
        }
        set first [tcl::mathfunc::min {*}$columns]
        set last [tcl::mathfunc::max {*}$columns]
        set y [lindex $row_y $row]
        set row_order [list 0]
        for {set column $first} {$column <= $last} {incr column} {
            set segment [expr {[lsearch -exact -integer $columns $column] + [lindex $row_places 0] + 1}]
            lappend row_order $segment
            tiles::place $segment_leaf [expr {$dummy_width + ($column - 1) * $width}] $y
        }
        lappend row_order 0
        lappend order $row_order

        # Dummies, the right one mirrored so that its tap faces out
        set left_x [expr {($first - 1) * $width}]
        set right_x [expr {$dummy_width + $last * $width}]
        tiles::place $dummy_leaf $left_x $y
        box $right_x $y $right_x $y
        getcell $dummy_leaf h child $dummy_width 0 parent $right_x $y
        select clear
    }

    # Straps between consecutive segments of a row, and row transitions
    for {set segment 1} {$segment < $segments} {incr segment} {
        lassign [lindex $places [expr {$segment - 1}]] row column up
        lassign [lindex $places $segment] next_row next_column
        set x [expr {$dummy_width + ($column - 1) * $width}]
        set next_x [expr {$dummy_width + ($next_column - 1) * $width}]
        set y [lindex $row_y $row]
        if {$next_row == $row} {
            set left [expr {min($x, $next_x) + $pin_x0}]
            set right [expr {max($x, $next_x) + $pin_x1}]
            if {$up} {
                tiles::paint_box metal1 $left [expr {$y + $top_y0}] $right [expr {$y + $top_y1}]
            } else {
                tiles::paint_box metal1 $left [expr {$y + $bottom_y0}] $right [expr {$y + $bottom_y1}]
            }
        } else {
            tiles::paint_box metal1 [expr {$x + $pin_x0}] [expr {$y + $top_y1}] \
                [expr {$x + $pin_x1}] [expr {[lindex $row_y $next_row] + $bottom_y0}]
        }
    }

    # Tracks and risers
    set half [expr {($pin_x1 - $pin_x0) / 2.0}]
    dict for {port place} $nodes {
        lassign $place channel group x row edge
        set y [dict get $track_y $port]
        tiles::paint_box metal2 0 [expr {$y - 0.13}] $total [expr {$y + 0.13}]
        set pad [expr {[lindex $row_y $row] + $edge}]
        tiles::paint_box metal1 [expr {$x - $half}] [expr {min($y, $pad)}] \
            [expr {$x + $half}] [expr {max($y, $pad)}]
        tiles::via1 $x $y
    }

    # Ports
    set ports {}
    set track_rect [dict create]
    dict for {port place} $nodes {
        set y [dict get $track_y $port]
        dict set track_rect $port [list 0 [expr {$y - 0.13}] $total [expr {$y + 0.13}]]
    }
    lappend ports [tiles::add_port A metal2 [dict get $track_rect A]]
    set index 0
    foreach tap $taps {
        incr index
        set net [dict get $node_names $tap]
        lappend ports [tiles::add_port T$index metal2 [dict get $track_rect $net]]
    }
    lappend ports [tiles::add_port Z metal2 [dict get $track_rect Z]]

    # Netlist: segments in series order, then the dummies
    set nets {}
    for {set after 0} {$after <= $segments} {incr after} {
        lappend nets [expr {[dict exists $node_names $after] ? [dict get $node_names $after] : "n$after"}]
    }
    set lines {}
    set index 0
    for {set segment 1} {$segment <= $segments} {incr segment} {
        lappend lines [tiles::netlist::resistor [incr index] $segment_leaf \
            [lindex $nets [expr {$segment - 1}]] [lindex $nets $segment] B]
    }
    for {set dummy 0} {$dummy < 2 * $rows} {incr dummy} {
        lappend lines [tiles::netlist::resistor [incr index] $dummy_leaf B B B]
    }
    set port_names [list A]
    set index 0
    foreach tap $taps {
        incr index
        if {$tap != $segments} {
            lappend port_names T$index
        }
    }
    lappend port_names Z B
    set comments [list \
        "$name: written by tiles::res_array from its parameters" \
        "-segments $segments -taps {$taps}"]
    if {[lindex $taps end] == $segments} {
        lappend comments "T[llength $taps] is the last segment's end, the net Z"
    }
    set row 0
    foreach row_order $order {
        lappend comments "row [incr row], left to right, 0 a dummy: $row_order"
    }
    set spice [tiles::netlist::subckt $name $port_names $lines $comments]

    set ring [dict get [tiles::leaf $segment_leaf] ring]
    set bbox [list 0 0 $total $top]
    set result [tiles::finish $name $bbox $ports $spice $ring]
    dict set result order $order
    dict set result ring $ring
    return $result
}
