# ----------------------------------------------------------------------------
# grid.test   largest mirror row and one unit past it
# ----------------------------------------------------------------------------
# Runs inside Magic, through support/magic_suite.tcl. The limit is read from
# tiles::columns, never written in.

source [file join [file dirname [info script]] support common.tcl]
source [file join [file dirname [info script]] support layout.tcl]
set tiles::build [file join $tests::run build]

# What a build of the mirror leaves in a fresh folder, and its order's length.
proc built {name ratio} {
    set folder [tests::folder built]
    set saved $tiles::build
    set tiles::build $folder
    set code [catch {tiles::mirror $name -leaf nfet_m -ratio $ratio} result]
    set tiles::build $saved
    if {$code} {
        return "refused: $result"
    }
    list columns [llength [dict get $result order]] files [tests::files_under $folder]
}

proc largest {columns} {
    return [list 1 [expr {$columns - 3}]]
}

proc one_past {columns} {
    return [list 1 [expr {$columns - 2}]]
}

proc limit_message {columns} {
    return "tiles::mirror: bad -ratio: at most [expr {$columns - 2}] units in all*"
}

# ============================================================================
# At tiles::columns as the library sets it
# ============================================================================

test grid-largest-row-builds {a mirror filling every column of the row builds} -body {
    built grid_largest [largest $tiles::columns]
} -result [list columns $tiles::columns files {mag mag/grid_largest.mag manifest manifest/grid_largest.tcl spice spice/grid_largest.spice}]

test grid-one-unit-past-fails {a mirror one unit past the row fails, naming -ratio and the limit} -body {
    tests::rejected {tiles::mirror grid_past -leaf nfet_m -ratio [one_past $tiles::columns]}
} -match glob -result [list {TILES -ratio} [limit_message $tiles::columns] {nothing written}]

# ============================================================================
# At a smaller row
# ============================================================================
# The limit follows tiles::columns when it changes.

test grid-small-row-largest-builds {with 12 columns a mirror of 10 units builds} -setup {
    set saved_columns $tiles::columns
    set tiles::columns 12
} -body {
    built grid_small_largest [largest $tiles::columns]
} -cleanup {
    set tiles::columns $saved_columns
} -result {columns 12 files {mag mag/grid_small_largest.mag manifest manifest/grid_small_largest.tcl spice spice/grid_small_largest.spice}}

test grid-small-row-one-past-fails {with 12 columns a mirror of 11 units fails} -setup {
    set saved_columns $tiles::columns
    set tiles::columns 12
} -body {
    tests::rejected {tiles::mirror grid_small_past -leaf nfet_m -ratio [one_past $tiles::columns]}
} -cleanup {
    set tiles::columns $saved_columns
} -match glob -result [list {TILES -ratio} [limit_message 12] {nothing written}]

tests::finish
