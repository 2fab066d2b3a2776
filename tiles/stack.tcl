# ----------------------------------------------------------------------------
# stack.tcl   series strings of MOS leaves on one gate
# ----------------------------------------------------------------------------

# ============================================================================
# Strings in rows
# ============================================================================
# Each row holds whole strings side by side between its two dummies, and
# rows hold as even a share of the strings as they can, fuller rows first.
# The row count is the one whose frame comes closest to square, the fewer
# rows on a tie.

proc tiles::stack_shares {parallel rows} {
    set shares {}
    set left $parallel
    for {set row 0} {$row < $rows} {incr row} {
        set share [expr {($left + $rows - $row - 1) / ($rows - $row)}]
        lappend shares $share
        incr left -$share
    }
    return $shares
}

# Width and height of the frame for the strings of each row. A row's band
# holds its two tracks and a free track under its leaves and one free track
# over them. In more than one row the joining columns take 2.76 um on the
# left.
proc tiles::stack_size {series shares width height} {
    variable pitch
    set rows   [llength $shares]
    set row_x  [expr {$rows > 1 ? 0.69 * 4 : 0}]
    set band   [expr {3 * $pitch + $height + $pitch}]
    set total  [expr {$row_x + ([lindex $shares 0] * $series + 2) * $width}]
    set top    [expr {($rows - 1) * $band + 3 * $pitch + $height}]
    return [list $total $top]
}

proc tiles::stack_rows {series parallel width height} {
    variable columns
    set best {}
    set best_skew 0
    for {set rows 1} {$rows <= $parallel} {incr rows} {
        set shares [tiles::stack_shares $parallel $rows]
        if {[lindex $shares 0] * $series + 2 > $columns} {
            continue
        }
        lassign [tiles::stack_size $series $shares $width $height] total top
        set skew [expr {abs(log($total / $top))}]
        if {![llength $best] || $skew < $best_skew - 1e-9} {
            set best $shares
            set best_skew $skew
        }
    }
    return $best
}

# ============================================================================
# tiles::stack NAME -leaf L -series S -parallel P
# ============================================================================
# Ports D, G, S and the body B. A string runs left to right from its source
# on S to its drain on D, each leaf's drain strapped in metal1 to the next
# leaf's source at the foot of their columns. Each row has its drain and
# source tracks in metal2 below its leaves, D lowest and S nearest the row,
# and a gate strip in metal1 across the gate pads of its leaves. In more
# than one row, a metal2 gate track lies over each strip, and metal1
# columns left of the rows join the rows' tracks. Ports lie on the lowest
# row. B has no shape of its own: the ring that wraps the stack ties it.

proc tiles::stack {name args} {
    variable grid
    variable pitch
    variable columns
    set command "tiles::stack"
    tiles::check_name $command $name
    set options [tiles::options $command $args {-leaf "" -series "" -parallel ""} \
        {-leaf -series -parallel}]
    set leaf     [dict get $options -leaf]
    set series   [dict get $options -series]
    set parallel [dict get $options -parallel]

    # Parameters, in decimal: Tcl reads 010 as octal and 0x10 as hexadecimal.
    tiles::check_mos_leaf $command $leaf
    lassign [tiles::check_leaf_grid $command $leaf] width height
    set longest [expr {$columns - 2}]
    if {![regexp {^[1-9][0-9]*$} $series]} {
        tiles::fail $command -series \
            "a whole number of leaves a string from 1 to $longest in decimal, not '$series'"
    }
    if {$series > $longest} {
        tiles::fail $command -series \
            "at most $longest leaves a string, as the grid row holds $columns columns with\
             the two dummies, not $series"
    }
    if {![regexp {^[1-9][0-9]*$} $parallel]} {
        tiles::fail $command -parallel \
            "a whole number of strings of at least 1 in decimal, not '$parallel'"
    }

    set facts [tiles::leaf $leaf]
    set dummy [dict get $facts dummy]
    set ring  [expr {[dict get $facts polarity] eq "n" ? "psub" : "nwell"}]
    set shares [tiles::stack_rows $series $parallel $width $height]
    set rows [llength $shares]

    # Frame
    set nets  {D S}
    set joins [expr {$rows > 1 ? 3 : 0}]
    set row_x [expr {$joins ? 0.69 * ($joins + 1) : 0}]
    lassign [tiles::stack_size $series $shares $width $height] total top
    set band  [expr {3 * $pitch + $height + $pitch}]
    lassign [tiles::leaf_pin $leaf S] source_x0 pin_y0 source_x1 -
    lassign [tiles::leaf_pin $leaf D] drain_x0 - drain_x1 -
    lassign [tiles::leaf_pin $leaf G] gate_x0 gate_y0 gate_x1 gate_y1
    set gate_centre [expr {($gate_y0 + $gate_y1) / 2.0}]

    tiles::new_cell $name
    set lines    {}
    set index    0
    set strings  0
    set places   [dict create]
    set gates    {}
    set placement {}
    set row 0
    foreach share $shares {
        set base  [expr {$row * $band}]
        set row_y [expr {$base + 3 * $pitch}]
        set track_y [dict create D [expr {$base + $pitch / 2.0}] S [expr {$base + 1.5 * $pitch}]]

        # Leaves: a dummy, the strings, a dummy
        set line [list 0]
        for {set step 0} {$step < $share} {incr step} {
            incr strings
            for {set place 1} {$place <= $series} {incr place} {
                lappend line [list $strings $place]
            }
        }
        lappend line 0
        lappend placement [lmap leaf_place $line {expr {$leaf_place eq "0" ? 0 : [lindex $leaf_place 0]}}]

        set reach  [dict create]
        set active {}
        set column 0
        foreach leaf_place $line {
            set x [expr {$row_x + $column * $width}]
            incr column
            incr index
            if {$leaf_place eq "0"} {
                tiles::place $dummy $x $row_y
                set downs [list S S]
                lappend lines [tiles::netlist::mos $index $dummy S S S B]
            } else {
                tiles::place $leaf $x $row_y
                lappend active $x
                lassign $leaf_place string_number place
                set source [expr {$place == 1 ? "S" : "n${string_number}_[expr {$place - 1}]"}]
                set drain  [expr {$place == $series ? "D" : "n${string_number}_$place"}]
                lappend lines [tiles::netlist::mos $index $leaf $drain G $source B]
                set downs {}
                if {$place == 1} {
                    lappend downs S S
                }
                if {$place == $series} {
                    lappend downs D D
                } else {
                    # Strap to the next leaf's source
                    tiles::paint_box metal1 [expr {$x + $drain_x0}] [expr {$row_y + $pin_y0}] \
                        [expr {$x + $width + $source_x1}] [expr {$row_y + $pin_y0 + 2 * $grid}]
                }
            }

            # Columns down to the tracks
            foreach {pin net} $downs {
                set y [dict get $track_y $net]
                lassign [tiles::leaf_pin $leaf $pin] x0 y0 x1 y1
                set left [expr {$x + $x0}]
                set right [expr {$x + $x1}]
                set middle [expr {($left + $right) / 2.0}]
                tiles::paint_box metal1 $left [expr {$y - 0.16}] $right [expr {$row_y + $y0 + 0.2}]
                tiles::via1 $middle $y
                dict set reach $net [expr {$middle + 0.16}]
            }
        }

        # Tracks. In more rows a track ends at its last via.
        foreach net $nets {
            set y [dict get $track_y $net]
            set end [expr {$rows > 1 ? [dict get $reach $net] : $total}]
            set rect [list 0 [expr {$y - 0.13}] $end [expr {$y + 0.13}]]
            tiles::paint_box metal2 {*}$rect
            dict lappend places $net [list $y $rect]
        }

        # Gate strip across the row's leaves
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
    lappend ports [tiles::add_port D metal2 [lindex [dict get $places D] 0 1]]
    lappend ports [tiles::add_port G metal1 [lindex $gates 0]]
    lappend ports [tiles::add_port S metal2 [lindex [dict get $places S] 0 1]]

    # Netlist
    set comments [list \
        "$name: written by tiles::stack from its parameters" \
        "-leaf $leaf -series $series -parallel $parallel" \
        "string of each leaf by row, bottom first, 0 a dummy: [join [lmap line $placement {string cat "{$line}"}] { }]"]
    if {$series == 2} {
        lappend comments "string k joins its two leaves on nk_1"
    } elseif {$series > 2} {
        lappend comments "string k joins its leaves on nk_1 to nk_[expr {$series - 1}], counted from S"
    }
    set spice [tiles::netlist::subckt $name {D G S B} $lines $comments]

    set bbox [list 0 0 $total $top]
    set result [tiles::finish $name $bbox $ports $spice $ring]
    dict set result rows $placement
    dict set result ring $ring
    return $result
}
