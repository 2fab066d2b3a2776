# ----------------------------------------------------------------------------
# kit.tcl   ngspice decks of the sizing and their figures
# ----------------------------------------------------------------------------

namespace eval sizing::kit {
    variable decks [file join [file dirname [file normalize [info script]]] decks]
    variable ngspice ngspice
}

# ============================================================================
# Model library
# ============================================================================

proc sizing::kit::models {} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        sizing::fail "PDK_ROOT is not set"
    }
    return [file join $::env(PDK_ROOT) sky130A libs.tech ngspice]
}

# Library lines of one MOS process and one R and C corner, as the kit's own
# .lib sections compose them, so that the two can be crossed.
proc sizing::kit::library {process rc {mismatch 0}} {
    set models [models]
    if {$process ni {tt ff ss sf fs}} {
        sizing::fail "process: expected tt, ff, ss, sf or fs, got '$process'"
    }
    set files [list \
        [file join $models corners $process.spice] \
        [file join $models r+c $rc.spice] \
        [file join $models r+c ${rc}__lin.spice] \
        [file join $models corners $process specialized_cells.spice]]
    foreach file $files {
        if {![file readable $file]} {
            sizing::fail "kit model file $file is missing"
        }
    }
    set lines [list ".param mc_mm_switch=$mismatch" ".param mc_pr_switch=0"]
    foreach file $files {
        lappend lines ".include \"$file\""
    }
    return [join $lines "\n"]
}

# ============================================================================
# Decks
# ============================================================================

# Writes a deck from its template into folder, with every @NAME@ filled.
proc sizing::kit::write_deck {template folder values} {
    variable decks
    set source [file join $decks $template.sp]
    set handle [open $source r]
    set text   [read $handle]
    close $handle
    set map {}
    dict for {name value} $values {
        lappend map "@$name@" $value
    }
    set text [string map $map $text]
    if {[regexp {@[A-Z_]+@} $text token]} {
        sizing::fail "deck $template: $token is not filled"
    }
    file mkdir $folder
    set handle [open [file join $folder deck.sp] w]
    puts -nonewline $handle $text
    close $handle
    return [file join $folder deck.sp]
}

# Starts every deck of a list of folders at once, one ngspice thread each,
# and waits for all. A deck that exits non-zero fails the sizing.
proc sizing::kit::run_decks {folders} {
    variable ngspice
    set channels {}
    foreach folder $folders {
        set command [list $ngspice -b deck.sp -o output.txt]
        set channel [open "|[list sh -c "cd [list $folder] && exec [join $command]" 2>@1]" r]
        lappend channels $channel $folder
    }
    set failed {}
    foreach {channel folder} $channels {
        read $channel
        if {[catch {close $channel} message]} {
            lappend failed "$folder ($message)"
        }
    }
    if {[llength $failed] > 0} {
        sizing::fail "ngspice failed in [join $failed {, }]"
    }
}

# ============================================================================
# Figures
# ============================================================================

# Every 'name = number' line of a deck's output. The deck must end with its
# 'deck_end = 1' line, and a named figure must be a number.
proc sizing::kit::figures {file} {
    if {![file readable $file]} {
        sizing::fail "output $file is missing"
    }
    set handle [open $file r]
    set text   [read $handle]
    close $handle
    set figures [dict create]
    foreach line [split $text "\n"] {
        if {![regexp {^\s*([A-Za-z_][A-Za-z0-9_.()@\-]*)\s+=\s+(\S+)\s*$} $line -> name value]} {
            continue
        }
        if {![string is double -strict $value]} {
            sizing::fail "$file: '$name' is '$value', not a number"
        }
        dict set figures [string tolower $name] $value
    }
    if {![dict exists $figures deck_end]} {
        sizing::fail "$file: the deck did not reach its end"
    }
    return $figures
}

proc sizing::kit::figure {figures name file} {
    if {![dict exists $figures $name]} {
        sizing::fail "$file: figure '$name' is missing"
    }
    return [dict get $figures $name]
}

# Rows of numbers of a wrdata file, whose first line names the columns.
proc sizing::kit::table {file columns} {
    if {![file readable $file]} {
        sizing::fail "table $file is missing"
    }
    set handle [open $file r]
    set lines  [split [string trim [read $handle]] "\n"]
    close $handle
    set rows {}
    foreach line [lrange $lines 1 end] {
        set row [regexp -all -inline {\S+} $line]
        if {[llength $row] != $columns} {
            sizing::fail "$file: expected $columns columns, got '$line'"
        }
        foreach value $row {
            if {![string is double -strict $value]} {
                sizing::fail "$file: '$value' is not a number"
            }
        }
        lappend rows $row
    }
    if {[llength $rows] < 2} {
        sizing::fail "$file: fewer than two rows"
    }
    return $rows
}
