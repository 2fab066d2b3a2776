# ----------------------------------------------------------------------------
# signoff_run.tcl   figures read from the sign-off runs of make test
# ----------------------------------------------------------------------------
# The hand comparisons never simulate. make test runs signoff first, and each
# comparison reads the printed figures of that run from build/signoff/NAME.

package require json
package require sha256

namespace eval tests::signoff {
    variable root    [file join $tests::root build signoff]
    variable reports [dict create]
}

proc tests::signoff::fail {kind message} {
    return -code error -level 2 -errorcode [list TESTS SIGNOFF $kind] $message
}

proc tests::signoff::root_of {root} {
    if {$root eq ""} {
        return $tests::signoff::root
    }
    return $root
}

# ============================================================================
# Report
# ============================================================================
# A run counts only with its report.json, a verdict of a finished run, and
# every committed input that it lists still equal to the file, so that
# no figure comes from a run of an older design. Built files are left out,
# since each build writes its GDS anew.

proc tests::signoff::report {name {root ""}} {
    variable reports
    set path [file join [root_of $root] $name report.json]
    if {[dict exists $reports $path]} {
        return [dict get $reports $path]
    }
    if {![file exists $path]} {
        fail missing "sign-off report $path is missing; make test runs signoff before the suites"
    }
    if {[catch {json::json2dict [tests::read_text $path]} report]
            || [catch {dict size $report}]} {
        fail garbled "sign-off report $path is not a JSON object"
    }
    if {![dict exists $report verdict] || [dict get $report verdict] ni {PASS OPEN FAIL}} {
        fail garbled "sign-off report $path has no verdict of a finished run"
    }
    if {![dict exists $report inputs]} {
        fail garbled "sign-off report $path lists no inputs"
    }
    set built [file join $tests::root build]
    dict for {file hash} [dict get $report inputs] {
        set local [file normalize [file join $tests::root $file]]
        if {[string first $built/ $local] == 0} {
            continue
        }
        if {![file exists $local] || [sha2::sha256 -hex -filename $local] ne $hash} {
            fail stale "sign-off run $name is older than $file; run make signoff again"
        }
    }
    dict set reports $path $report
    return $report
}

# ============================================================================
# Runs and figures
# ============================================================================
# A run folder is named as signoff names it: the corner, then each 'at'
# value (tt_ileak_10p, tt_temp_85_vdd_3.465), then _sample_K for mismatch.

proc tests::signoff::log {name bench run {root ""}} {
    report $name $root
    set folder [file join [root_of $root] $name spec $bench $run]
    if {![file isdirectory $folder]} {
        fail missing "sign-off run $name has no run $bench/$run ($folder)"
    }
    set path [file join $folder run.log]
    if {![file exists $path]} {
        fail missing "sign-off run $name: $path is missing"
    }
    set text [tests::read_text $path]
    set post [file join $folder post.log]
    if {[file exists $post]} {
        append text "\n" [tests::read_text $post]
    }
    return $text
}

# The extracted netlist of a cell that the run judged.
proc tests::signoff::netlist {name cell {root ""}} {
    report $name $root
    set path [file join [root_of $root] $name netlists $cell.spice]
    if {![file exists $path]} {
        fail missing "sign-off run $name has no extracted netlist of $cell ($path)"
    }
    return [tests::read_text $path]
}

# One figure of one run, failing as tests::figure does, with the run named.
proc tests::signoff::figure {name bench run figure {root ""}} {
    set text [log $name $bench $run $root]
    if {[catch {tests::figure $text $figure} value options]} {
        return -code error -errorcode [dict get $options -errorcode] \
            "sign-off run $name, $bench/$run: $value"
    }
    return $value
}

# One figure over the mismatch samples of a run, which must number count.
proc tests::signoff::samples {name bench run figure count {root ""}} {
    set values {}
    for {set k 1} {$k <= $count} {incr k} {
        lappend values [figure $name $bench ${run}_sample_$k $figure $root]
    }
    set next [file join [root_of $root] $name spec $bench ${run}_sample_[expr {$count + 1}]]
    if {[file exists $next]} {
        fail garbled "sign-off run $name has more than $count samples of $bench/$run"
    }
    return $values
}

# Standard deviation of a list, over n - 1.
proc tests::signoff::sigma {values} {
    set count [llength $values]
    if {$count < 2} {
        fail garbled "a sigma needs two values or more, not $count"
    }
    set mean [expr {[tcl::mathop::+ {*}$values] / double($count)}]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    return [expr {sqrt($sum / ($count - 1))}]
}

# ============================================================================
# Made-up runs
# ============================================================================
# A sign-off folder written from a case file, for the planted figures and
# the reader's own cases. A line '== NAME BENCH/RUN' opens the log of one
# run and a line '== NAME netlist CELL' the extracted netlist of one cell,
# and the lines up to the next such line are its text. Each NAME gets a
# report with the verdict OPEN and no inputs.

proc tests::signoff::made_up {case} {
    set root [tests::folder signoff_case]
    set log ""
    foreach line [split [tests::read_text [file join $tests::cases $case]] "\n"] {
        if {[regexp {^== (\S+) (\S+)/(\S+)$} $line -> name bench run]
                || [regexp {^== (\S+) netlist (\S+)$} $line -> name cell]} {
            set report [file join $root $name report.json]
            if {![file exists $report]} {
                file mkdir [file join $root $name]
                tests::write_text $report "{\"verdict\": \"OPEN\", \"inputs\": {}}\n"
            }
            if {[info exists cell]} {
                set folder [file join $root $name netlists]
                set log [file join $folder $cell.spice]
                unset cell
            } else {
                set folder [file join $root $name spec $bench $run]
                set log [file join $folder run.log]
            }
            file mkdir $folder
            tests::write_text $log ""
        } elseif {$log ne ""} {
            set channel [open $log a]
            puts $channel $line
            close $channel
        } elseif {[string trim $line] ne ""} {
            error "$case: '$line' stands before the first '== NAME BENCH/RUN' line"
        }
    }
    return $root
}
