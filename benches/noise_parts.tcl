# ----------------------------------------------------------------------------
# noise_parts.tcl   ENC of a noise bench, split by part
# ----------------------------------------------------------------------------

namespace eval noise_parts {}

proc noise_parts::fail {message} {
    return -code error -errorcode {NOISE_PARTS} "noise_parts: $message"
}

proc noise_parts::read_file {path} {
    if {![file readable $path]} {
        fail "$path is missing"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# Every 'name = number' line of ngspice's integrated noise, squared volts
# (set sqrnoise). A line of another form, or a value that is not a number,
# fails rather than being left out of a part.
proc noise_parts::totals {text} {
    set totals [dict create]
    foreach line [split $text "\n"] {
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp {^\s*(\S+)\s+=\s+(\S+)\s*$} $line -> name value]} {
            fail "unread line '$line'"
        }
        if {![string is double -strict $value] || $value < 0} {
            fail "'$name' is '$value', not a squared noise"
        }
        dict set totals $name $value
    }
    if {![dict exists $totals onoise_total]} {
        fail "no onoise_total"
    }
    return $totals
}

# Part of one noise source at the output. MOS sources are named
# onoise_total.m.PATH.SOURCE, resistors onoise_total_r.PATH_SOURCE and
# diodes onoise_total_NAME_SOURCE. A bench that holds the channel as xdut
# has its paths under xdut., which is dropped.
# A device's own total, without a source, is skipped, since its sources
# carry the same noise.
proc noise_parts::part_of {name} {
    if {[regexp {^onoise_total_d(\w+)_(id|rs|1overf)$} $name -> diode source]} {
        return parallel
    }
    if {[regexp {^onoise_total_r\.(\S+)_(thermal|1overf)$} $name -> path source]} {
        regsub {^xdut\.} $path {} path
        if {![string match xcsa.* $path]} {
            return bias
        }
        return [expr {$source eq "1overf" ? "flicker" : "series"}]
    }
    if {![regexp {^onoise_total\.m\.(.+)\.msky130_fd_pr__[a-z0-9_]+\.(\w+)$} $name -> path source]} {
        return ""
    }
    regsub {^xdut\.} $path {} path
    if {![string match xcsa.* $path]} {
        return bias
    }
    if {[string match xcsa.xreset.* $path]} {
        return parallel
    }
    if {$source eq "1overf"} {
        return flicker
    }
    return series
}

# Squared output noise of each part, and of the input pair's white and 1/f
# noise. The parts must add up to ngspice's total.
proc noise_parts::split_parts {totals} {
    set parts [dict create series 0.0 parallel 0.0 flicker 0.0 bias 0.0 \
        pair_series 0.0 pair_flicker 0.0]
    set counted 0
    dict for {name value} $totals {
        set part [part_of $name]
        if {$part eq ""} {
            continue
        }
        dict set parts $part [expr {[dict get $parts $part] + $value}]
        incr counted
        if {[regexp {^onoise_total\.m\.(xdut\.)?xcsa\.xpair\.} $name]} {
            set pair [expr {$part eq "flicker" ? "pair_flicker" : "pair_series"}]
            dict set parts $pair [expr {[dict get $parts $pair] + $value}]
        }
    }
    if {$counted == 0} {
        fail "no noise source in the totals"
    }
    set sum [expr {[dict get $parts series] + [dict get $parts parallel] \
        + [dict get $parts flicker] + [dict get $parts bias]}]
    set total [dict get $totals onoise_total]
    if {$total <= 0 || abs($sum / $total - 1) > 0.001} {
        fail "the parts add up to $sum V^2 where ngspice's total is $total V^2"
    }
    dict set parts total $total
    return $parts
}

# The peak per electron that the deck printed, in volts.
proc noise_parts::per_electron {text} {
    set values [regexp -all -inline -line {^per_electron_v\s*=\s*(\S+)\s*$} $text]
    if {[llength $values] != 2} {
        fail "per_electron_v is printed [expr {[llength $values] / 2}] times, not once"
    }
    set value [lindex $values 1]
    if {![string is double -strict $value] || $value <= 0} {
        fail "per_electron_v is '$value', not a peak above zero"
    }
    return $value
}

proc noise_parts::figures {totals_text log_text} {
    set parts [split_parts [totals $totals_text]]
    set gain  [per_electron $log_text]
    set lines {}
    foreach {figure part} {
        enc_e              total
        enc_series_e       series
        enc_parallel_e     parallel
        enc_flicker_e      flicker
        enc_bias_e         bias
        enc_pair_series_e  pair_series
        enc_pair_flicker_e pair_flicker
    } {
        lappend lines [format "%s = %.4f" $figure [expr {sqrt([dict get $parts $part]) / $gain}]]
    }
    return $lines
}

# ============================================================================
# Main
# ============================================================================

proc noise_parts::main {folder} {
    set totals_text [read_file [file join $folder noise_totals.txt]]
    set log_text    [read_file [file join $folder run.log]]
    puts [join [figures $totals_text $log_text] "\n"]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}]
    if {[llength $argv] == 1} {
        set folder [lindex $argv 0]
    }
    if {[catch {noise_parts::main $folder} message]} {
        puts stderr $message
        exit 1
    }
}
