# ----------------------------------------------------------------------------
# pkgIndex.tcl   package index for sibling_tiles
# ----------------------------------------------------------------------------

package ifneeded sibling_tiles 0.1 [list source [file join $dir tiles.tcl]]
