# ----------------------------------------------------------------------------
# build_primitive.tcl   builds one listed primitive and its GDS
# ----------------------------------------------------------------------------
# Run in Magic from the project root with CELL set to the instance's name.

units microns
addpath leaf
lappend auto_path [file normalize tiles]
package require sibling_tiles
source blocks/primitives.tcl

set cell $env(CELL)
if {![dict exists $primitives $cell]} {
    puts stderr "build_primitive: no recipe for '$cell' in blocks/primitives.tcl"
    exit 1
}
if {[catch {
    eval [dict get $primitives $cell]
    tiles::write_gds $cell
} message options]} {
    puts stderr [dict get $options -errorinfo]
    puts stderr "build_primitive: $cell: $message"
    exit 1
}
quit -noprompt
