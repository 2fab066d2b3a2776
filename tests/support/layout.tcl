# ----------------------------------------------------------------------------
# layout.tcl   helpers for the suites that run inside Magic
# ----------------------------------------------------------------------------

namespace eval tests {
    # A .mag file counts in 0.01 um on sky130A, or in 0.005 um under
    # "magscale 1 2". The helpers count in 0.005 um steps so that every
    # coordinate stays an integer and areas compare exactly.
    variable step 0.005
}

proc tests::steps {um} {
    variable step
    return [expr {round($um / $step)}]
}

# ============================================================================
# Magic cells
# ============================================================================

# Paint and instances of a .mag file: {rects {LAYER {{x0 y0 x1 y1} ...}} uses {{CELL x y} ...}},
# in 0.005 um steps. Instance places are their translations.
proc tests::read_mag {path} {
    set scale 2
    set layer ""
    set rects [dict create]
    set uses {}
    foreach line [split [tests::read_text $path] "\n"] {
        set words [regexp -all -inline {\S+} $line]
        switch -- [lindex $words 0] {
            magscale {
                lassign $words - numerator denominator
                if {(2 * $numerator) % $denominator} {
                    error "read_mag: $path: magscale $numerator $denominator is not a whole number of 0.005 um"
                }
                set scale [expr {2 * $numerator / $denominator}]
            }
            << {
                set layer [lindex $words 1]
            }
            rect {
                if {$layer ne "checkpaint"} {
                    set rect {}
                    foreach value [lrange $words 1 4] {
                        lappend rect [expr {$value * $scale}]
                    }
                    dict lappend rects $layer $rect
                }
            }
            use {
                lappend uses [list [lindex $words 1]]
            }
            transform {
                lassign $words - - - x - - y
                lset uses end [list [lindex $uses end 0] [expr {$x * $scale}] [expr {$y * $scale}]]
            }
        }
    }
    return [dict create rects $rects uses $uses]
}

# Flattens a cell into CELL_flat and saves it in the folder. Magic takes a
# command's name as it is typed, and "::flatten" fails without a message, so
# the call names magic::flatten.
proc tests::flatten_cell {cell folder} {
    load $cell -silent
    magic::flatten ${cell}_flat
    load ${cell}_flat -silent
    cellname filepath ${cell}_flat [file normalize $folder]
    save
    return [file join $folder ${cell}_flat.mag]
}

# Rectangles of the layers whose names match a pattern.
proc tests::rects_of {mag pattern} {
    set found {}
    dict for {layer rects} [dict get $mag rects] {
        if {[regexp $pattern $layer]} {
            lappend found {*}$rects
        }
    }
    return $found
}

proc tests::bbox {rects} {
    lassign [lindex $rects 0] left bottom right top
    foreach rect $rects {
        lassign $rect x0 y0 x1 y1
        set left   [expr {min($left, $x0)}]
        set bottom [expr {min($bottom, $y0)}]
        set right  [expr {max($right, $x1)}]
        set top    [expr {max($top, $y1)}]
    }
    return [list $left $bottom $right $top]
}

proc tests::area {rects} {
    set sum 0
    foreach rect $rects {
        lassign $rect x0 y0 x1 y1
        incr sum [expr {($x1 - $x0) * ($y1 - $y0)}]
    }
    return $sum
}

# ============================================================================
# Rejected commands
# ============================================================================

# Runs a command that should fail, with tiles::build set to a fresh folder.
# Returns the error code, the message and what the command left in the
# folder, or "accepted" and what it wrote when it did not fail.
proc tests::rejected {script} {
    set folder [tests::folder rejected]
    set saved $tiles::build
    set tiles::build $folder
    set code [catch {uplevel 1 $script} message options]
    set tiles::build $saved

    set written [tests::files_under $folder]
    if {![llength $written]} {
        set written "nothing written"
    }
    if {$code != 1} {
        return [list accepted $written]
    }
    return [list [dict get $options -errorcode] $message $written]
}
