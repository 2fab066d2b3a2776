# ----------------------------------------------------------------------------
# res_bench.test   resistor array bench: tap ratios and extreme errors
# ----------------------------------------------------------------------------

source [file join [file dirname [info script]] support common.tcl]
source [file join [file dirname [info script]] support figures.tcl]
source [file join [file dirname [info script]] support signoff_run.tcl]

set bench [file join $tests::root benches res_array.sp]

# ============================================================================
# Runs
# ============================================================================

# The bench with ideal stand-in strings from tests/cases, run by ngspice in
# a folder of its own. The deck's title line stays first, then vdd and the
# stand-ins. ngspice exits with status 1 when it finds no operating point;
# its output is judged all the same.
proc stub_output {case} {
    global bench
    set lines [split [tests::read_text $bench] "\n"]
    set deck [join [concat [list [lindex $lines 0] ".param vdd=3.3" \
        ".include [file join $tests::cases $case]"] [lrange $lines 1 end]] "\n"]
    set folder [tests::folder stub]
    tests::write_text [file join $folder bench.sp] $deck
    set here [pwd]
    cd $folder
    catch {exec ngspice -b bench.sp 2>@1} output
    cd $here
    return $output
}

# The bench's printed lines at tt, from the primitives' sign-off run.
proc bench_output {{root ""}} {
    tests::signoff::log primitives res_array tt $root
}

# Segment count and taps of a built array, from its recipe.
proc recipe {cell} {
    source [file join $tests::root blocks primitives.tcl]
    set text [string map [list "\\\n" " "] [dict get $primitives $cell]]
    if {![regexp {tiles::res_array\s+\S+\s+-segments\s+(\d+)\s+-taps\s+\{([^\}]*)\}} \
            $text -> segments taps]} {
        error "no tiles::res_array call in the recipe of $cell"
    }
    return [list $segments $taps]
}

set extremes {
    tap_error_max_small_pct    tap_error_min_small_pct
    tap_error_max_large_pct    tap_error_min_large_pct
    tap_error_max_shaper_pct   tap_error_min_shaper_pct
}

# Each extreme rounded to 1e-6 points, so that a zero carries no sign.
proc extremes_of {output} {
    global extremes
    set values {}
    foreach name $extremes {
        set value [tests::figure $output $name]
        lappend values [format %.6f [expr {round($value * 1e6) / 1e6}]]
    }
    return $values
}

# ============================================================================
# Greatest and least tap error
# ============================================================================
# The stand-ins put the same errors on the taps in both orders: the
# greatest first and the least last, then the reverse.

set wanted [lmap value {3 -2 2 -1 1.5 -0.5} {format %.6f $value}]

test res_bench-extremes-falling {greatest error on the first tap and least on the last are found} -body {
    extremes_of [stub_output res_array_errors_falling.sp]
} -result $wanted

test res_bench-extremes-rising {least error on the first tap and greatest on the last are found} -body {
    extremes_of [stub_output res_array_errors_rising.sp]
} -result $wanted

# The shaper's code errors weight each tap error by its code's xhigh_po
# share, 0.0898 at T1 (2 segments) and 0.7506 at T15 (61 segments).
proc code_extremes {case} {
    set output [stub_output $case]
    list [format %.4f [tests::figure $output code_error_max_shaper_pct]] \
         [format %.4f [tests::figure $output code_error_min_shaper_pct]]
}

test res_bench-code-extremes-falling {shaper code errors: +1.5 % at T1 weighs 0.1347, -0.5 % at T15 weighs -0.3753} -body {
    code_extremes res_array_errors_falling.sp
} -result {0.1347 -0.3753}

test res_bench-code-extremes-rising {shaper code errors: +1.5 % at T15 weighs 1.1259, -0.5 % at T1 weighs -0.0449} -body {
    code_extremes res_array_errors_rising.sp
} -result {1.1259 -0.0449}

test res_bench-ratio-from-stub {a stand-in's ratio prints as its resistance from A over N} -body {
    format %.6f [tests::figure [stub_output res_array_errors_falling.sp] ratio_small_t2]
} -result 0.505000

# ============================================================================
# Failed measurements
# ============================================================================

test res_bench-open-tap {a tap with no node fails its array's two figures and leaves the rest} -body {
    extremes_of [stub_output res_array_open_tap.sp]
} -result [lmap value {1000 -1000 0 0 0 0} {format %.6f $value}]

test res_bench-open-tap-ratio {the open tap's ratio prints no number} -body {
    catch {tests::figure [stub_output res_array_open_tap.sp] ratio_small_t2} message options
    dict get $options -errorcode
} -result {TESTS FIGURE garbled}

test res_bench-no-operating-point {with no operating point every extreme prints a failing figure} -body {
    extremes_of [stub_output res_array_no_operating_point.sp]
} -result [lmap value {1000 -1000 1000 -1000 1000 -1000} {format %.6f $value}]

# ============================================================================
# Hand comparison
# ============================================================================
# Each tap's ratio at tt against tk / N from the array's recipe, on the
# extracted layout of the primitives' sign-off run. Every segment is the
# same device, so only the model's substrate voltage coefficient and the
# wiring move the ratios: they read up to 0.08 % low in that run, with the
# whole 3.3 V across the string. A tolerance of 0.2 % is 2.5 times that.
# The nearest fault it must catch is a swap of res_shaper's T15 and Z, taps
# 61 and 70, which differ by 13 %; a factor of 2 is 100 %.

proc ratio_faults {cell instance {root ""}} {
    lassign [recipe $cell] segments taps
    set output [bench_output $root]
    set wrong {}
    set index 0
    foreach tap $taps {
        incr index
        if {$tap == $segments} {
            continue
        }
        set ratio [tests::figure $output ratio_${instance}_t$index]
        set ideal [expr {double($tap) / $segments}]
        if {abs($ratio / $ideal - 1) > 0.002} {
            lappend wrong [format "T%d %.5f against %.5f" $index $ratio $ideal]
        }
    }
    list [expr {$index - ([lindex $taps end] == $segments)}] $wrong
}

foreach {cell instance} {res_small small res_large large res_shaper shaper} {
    test res_bench-ratios-$instance "every tap ratio of $cell at tt is tk / N within 0.2 %" -body {
        ratio_faults $cell $instance
    } -result [list [expr {$cell eq "res_shaper" ? 15 : 3}] {}]
}

test res_bench-ratios-planted {a T2 of res_small that reads T1's ratio, half its own, fails the comparison} -body {
    ratio_faults res_small small [tests::signoff::made_up res_bench_planted.txt]
} -result {3 {{T2 0.25000 against 0.50000}}}

tests::finish
