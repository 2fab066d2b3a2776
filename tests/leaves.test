# ----------------------------------------------------------------------------
# leaves.test   committed leaf cells match what leaf/draw.tcl paints
# ----------------------------------------------------------------------------

source [file join [file dirname [info script]] support common.tcl]
source [file join $tests::root leaf leaf.tcl]

set committed [file join $tests::root leaf]
set painted   [file join $tests::run leaf]
file mkdir $painted

# Committed texts before the repaint
foreach path [glob -nocomplain -directory $committed *.mag] {
    set before([file tail $path]) [tests::read_text $path]
}

# Runs leaf/draw.tcl once, into the run folder. Magic ends with status 0
# even when the script fails, so the cases judge the files it leaves.
proc repaint {} {
    global painted env repainted
    if {[info exists repainted]} {
        return $repainted
    }
    set env(LEAF_OUT) $painted
    set magic_rc [file join $tests::pdk_root sky130A libs.tech magic sky130A.magicrc]
    set code [catch {exec magic -dnull -noconsole -rcfile $magic_rc leaf/draw.tcl < /dev/null 2>@1} output]
    unset env(LEAF_OUT)
    set repainted [expr {$code ? "magic failed: $output" : "ran"}]
    return $repainted
}

# Lines other than Magic's timestamps, each with its line number.
proc numbered_lines {path} {
    set result {}
    set number 0
    foreach line [split [tests::read_text $path] "\n"] {
        incr number
        if {![string match "timestamp *" $line]} {
            lappend result $number $line
        }
    }
    return $result
}

proc mag_names {folder} {
    lsort [lmap path [glob -nocomplain -directory $folder *.mag] {file tail $path}]
}

# ============================================================================
# Cases
# ============================================================================

test leaves-repaint-runs {leaf/draw.tcl runs in Magic with LEAF_OUT set} -body {
    repaint
} -result ran

test leaves-one-file-a-leaf {draw.tcl paints one file for each leaf of the table, as committed} -body {
    repaint
    list [mag_names $painted] [mag_names $committed]
} -result [lrepeat 2 [lsort [lmap leaf [dict keys $leaf::table] {string cat $leaf .mag}]]]

foreach leaf [dict keys $leaf::table] {
    test leaves-$leaf-unchanged "leaf/$leaf.mag is what draw.tcl paints, timestamps aside" -body {
        repaint
        set file $leaf.mag
        foreach path [list [file join $committed $file] [file join $painted $file]] {
            if {![file exists $path]} {
                return "no file $path"
            }
        }
        set old [numbered_lines [file join $committed $file]]
        set new [numbered_lines [file join $painted $file]]
        foreach {old_number old_line} $old {new_number new_line} $new {
            if {$old_line ne $new_line} {
                return "committed line $old_number '$old_line', painted line $new_number '$new_line'"
            }
        }
        return same
    } -result same
}

test leaves-committed-untouched {a repaint into LEAF_OUT leaves the committed files as they were} -body {
    repaint
    set changed {}
    foreach path [glob -nocomplain -directory $committed *.mag] {
        set file [file tail $path]
        if {![info exists before($file)] || $before($file) ne [tests::read_text $path]} {
            lappend changed $file
        }
    }
    set changed
} -result {}

# ============================================================================
# Grid
# ============================================================================
# The library's procedures only define themselves when sourced, so tclsh can
# use tiles::on_grid without Magic.

source [file join $tests::root tiles tiles.tcl]

# The centre line along a pin's longer side, which is the track it sits on.
proc pin_track {rect} {
    lassign $rect x0 y0 x1 y1
    if {$y1 - $y0 >= $x1 - $x0} {
        return [list x [expr {($x0 + $x1) / 2.0}]]
    }
    return [list y [expr {($y0 + $y1) / 2.0}]]
}

test leaves-sizes-on-grid {every leaf size is a whole number of grid steps} -body {
    set off {}
    dict for {name facts} $leaf::table {
        foreach value [dict get $facts size] {
            if {![tiles::on_grid $value]} {
                lappend off "$name $value"
            }
        }
    }
    set off
} -result {}

test leaves-pins-on-tracks {every pin is centred on a grid line along its length} -body {
    set off {}
    dict for {name facts} $leaf::table {
        dict for {pin place} [dict get $facts pins] {
            lassign [pin_track [lindex $place 1]] axis value
            if {![tiles::on_grid $value]} {
                lappend off "$name $pin $axis $value"
            }
        }
    }
    set off
} -result {}

test leaves-pin-track-both-orders {a tall pin takes its x centre and a wide pin its y centre} -body {
    list [pin_track {0.575 0.46 0.805 2.46}] [pin_track {0.94 2.875 2.74 3.105}]
} -result {{x 0.69} {y 2.99}}

test leaves-off-grid-pin-found {a pin centred 0.01 um off its track is found} -body {
    list [tiles::on_grid 0.69] [tiles::on_grid 0.70] [tiles::on_grid 0.68]
} -result {1 0 0}

tests::finish
