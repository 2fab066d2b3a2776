# ----------------------------------------------------------------------------
# magic_suite.tcl   runs one test suite inside Magic
# ----------------------------------------------------------------------------
# Magic ends a script that fails with exit status 0, so the suite is sourced
# under catch and a failure exits with status 1.

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
cd $root

units microns
addpath [file join $root leaf]
lappend auto_path [file join $root tiles]

if {[catch {
    package require sibling_tiles
    uplevel #0 [list source [file normalize $env(TESTS_SUITE)]]
} message options]} {
    puts stderr [dict get $options -errorinfo]
    puts stderr "magic_suite: $env(TESTS_SUITE): $message"
    exit 1
}
exit 0
