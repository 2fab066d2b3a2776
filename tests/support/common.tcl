# ----------------------------------------------------------------------------
# common.tcl   set-up and helpers shared by every test suite
# ----------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

# Passed and skipped tests are named in the output, since all.tcl needs
# both to report listed misses and to count a skip as a failure.
tcltest::configure -verbose {pass skip body error}

namespace eval tests {
    variable support   [file dirname [file normalize [info script]]]
    variable root      [file dirname [file dirname $support]]
    variable cases     [file join $root tests cases]
    variable run       ""
    variable own_run   0
    variable counter   0
    variable pdk_root  /opt/pdk
    if {[info exists ::env(PDK_ROOT)]} {
        set pdk_root $::env(PDK_ROOT)
    }
}

# ============================================================================
# Run folder
# ============================================================================
# all.tcl hands each suite a folder of its own in TESTS_RUN and removes it
# afterwards. A suite started alone makes and removes its own.

if {[info exists ::env(TESTS_RUN)]} {
    set tests::run [file normalize $::env(TESTS_RUN)]
} else {
    set tests::run [exec mktemp -d -t sibling_tiles_tests.XXXXXX]
    set tests::own_run 1
}
cd $tests::root

proc tests::finish {} {
    variable run
    variable own_run
    tcltest::cleanupTests
    if {$own_run} {
        file delete -force $run
    }
}

# A fresh, empty folder inside the run folder.
proc tests::folder {label} {
    variable run
    variable counter
    set path [file join $run $label.[incr counter]]
    file mkdir $path
    return $path
}

# Every file and folder below a folder, hidden ones too, relative to it.
proc tests::files_under {folder} {
    set found {}
    foreach path [split [exec find $folder -mindepth 1] "\n"] {
        lappend found [string range $path [string length $folder/] end]
    }
    return [lsort $found]
}

proc tests::read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc tests::write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# ============================================================================
# Netlists
# ============================================================================

# Subcircuits of a SPICE text as a dict: name -> {ports LIST lines LIST text TEXT}.
# The lines are the element lines, without comments and blank lines.
proc tests::subcircuits {spice} {
    set result [dict create]
    set name ""
    foreach line [split $spice "\n"] {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            set name [lindex $words 1]
            dict set result $name [dict create ports [lrange $words 2 end] lines {} text ""]
        }
        if {$name eq ""} {
            continue
        }
        dict set result $name text "[dict get $result $name text]$line\n"
        if {$first eq ".ends"} {
            set name ""
        } elseif {[llength $words] && $first ne ".subckt" && ![string match {[*]*} $first]} {
            dict set result $name lines [linsert [dict get $result $name lines] end $line]
        }
    }
    return $result
}
