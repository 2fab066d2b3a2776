# ----------------------------------------------------------------------------
# cap_bench.test   capacitor bench against hand figures and broken arrays
# ----------------------------------------------------------------------------

source [file join [file dirname [info script]] support common.tcl]
source [file join [file dirname [info script]] support figures.tcl]
source [file join [file dirname [info script]] support signoff_run.tcl]

# ============================================================================
# Hand figures
# ============================================================================
# The kit's model of sky130_fd_pr__cap_mim_m3_1 gives 2 fF/um2 on the plate
# grown by 0.15 um each way, with nominal capacitor parameters. One plate of
# 4.84 um square is therefore 2 x 4.99 x 4.99 = 49.8002 fF.

set unit_ff 49.8002

# Units of C1 and C2 in each array, from blocks/primitives.tcl.
set arrays {
    csa     {1 46}
    shaper  {40 40}
    small   {1 2}
    large   {4 16}
}

# ============================================================================
# Runs
# ============================================================================

proc bench_figure {name {root ""}} {
    tests::signoff::figure primitives cap_array tt $name $root
}

# The bench deck run by ngspice on the ideal arrays of
# tests/cases/cap_arrays_ideal.spice, with C1 of cap_csa filled in, and
# without cap_large where asked. Returns the exit status and the output.
proc stand_in_run {label c1_node c1_ff {without ""}} {
    set text [string map [list @C1_NODE@ $c1_node @C1_FF@ $c1_ff] \
        [tests::read_text [file join $tests::cases cap_arrays_ideal.spice]]]
    if {$without ne ""} {
        regsub "\\.subckt $without .*\\.ends $without" $text "" text
    }
    set folder [tests::folder $label]
    tests::write_text [file join $folder arrays.spice] $text
    set deck [split [tests::read_text benches/cap_array.sp] "\n"]
    tests::write_text [file join $folder bench.sp] \
        [join [concat [list [lindex $deck 0] ".include arrays.spice"] [lrange $deck 1 end]] "\n"]
    set here [pwd]
    cd $folder
    set code [catch {exec ngspice -b bench.sp 2>@1} output]
    cd $here
    return [list $code $output]
}

# ============================================================================
# Bench on the layout
# ============================================================================
# The primitives' sign-off run reads each array on its extracted layout at
# tt. Extraction adds each top plate's wiring to BOTTOM, so each capacitance
# must lie between its units' hand figure and 8 % above it, a window that
# holds the 4.3 % to 5.3 % that the wiring adds in that run. A bench that
# swapped C1 and C2 would read 46 times C1 of cap_csa, and one a factor of
# 2 off would read 50 % or 100 % away.

proc capacitance_verdict {label side {root ""}} {
    global arrays unit_ff
    set units [lindex [dict get $arrays $label] [expr {$side - 1}]]
    set value [bench_figure c${side}_${label}_ff $root]
    set ratio [expr {$value / ($units * $unit_ff)}]
    if {$ratio < 1.0 || $ratio > 1.08} {
        return [format "%.2f fF, %.4f of %d units" $value $ratio $units]
    }
    return "$units units"
}

foreach {label counts} $arrays {
    foreach side {1 2} {
        set units [lindex $counts [expr {$side - 1}]]
        test cap-bench-c$side-$label "the bench's C$side of cap_$label is $units units and its wiring, within 0 % to +8 %" -body {
            capacitance_verdict $label $side
        } -result "$units units"
    }
}

test cap-bench-window {the window takes 1.001 and 1.079 of the hand figure and refuses 0.999 and 1.081} -body {
    set root [tests::folder window]
    file mkdir [file join $root primitives spec cap_array tt]
    tests::write_text [file join $root primitives report.json] "{\"verdict\": \"OPEN\", \"inputs\": {}}"
    lmap ratio {0.999 1.001 1.079 1.081} {
        tests::write_text [file join $root primitives spec cap_array tt run.log] \
            "c1_small_ff = [expr {$ratio * $unit_ff}]\n"
        capacitance_verdict small 1 $root
    }
} -result {{49.75 fF, 0.9990 of 1 units} {1 units} {1 units} {53.83 fF, 1.0810 of 1 units}}

test cap-bench-planted {a bench that swapped C1 and C2 of cap_csa fails the comparison} -body {
    capacitance_verdict csa 1 [tests::signoff::made_up cap_bench_planted.txt]
} -result {2391.68 fF, 48.0255 of 1 units}

# Each ratio error is the bench's own capacitances over its unit count, the
# arithmetic that a wrong count in the deck would break. The printed
# figures carry six digits, so 0.01 points holds their rounding.
foreach {label counts} $arrays {
    test cap-bench-ratio-$label "the ratio error of cap_$label is its C2 over C1 over [join $counts :], less one" -body {
        lassign [dict get $arrays $label] one two
        set hand [expr {([bench_figure c2_${label}_ff] / [bench_figure c1_${label}_ff] * $one / $two - 1) * 100}]
        set value [bench_figure ratio_error_${label}_pct]
        expr {abs($value - $hand) <= 0.01 ? "as by hand" : "$value % against $hand %"}
    } -result {as by hand}
}

# ============================================================================
# Broken arrays
# ============================================================================

test cap-bench-stand-in {the ideal arrays read a ratio error of 0 within 0.001 points} -body {
    lassign [stand_in_run ideal C1 49.8002] code output
    list $code {*}[lmap label {csa shaper small large} {
        expr {abs([tests::figure $output ratio_error_${label}_pct]) <= 0.001}
    }]
} -result {0 1 1 1 1}

test cap-bench-open-port {an open C1 prints 1000 %, which fails its row, and leaves the rest} -body {
    lassign [stand_in_run open open 49.8002] code output
    list $code [tests::figure $output ratio_error_csa_pct] \
        [expr {abs([tests::figure $output ratio_error_small_pct]) <= 0.001}]
} -result {0 1000.0 1}

test cap-bench-floor-below {a C1 of 0.9 fF, under the 1 fF floor, prints 1000 %} -body {
    lassign [stand_in_run below C1 0.9] code output
    list $code [tests::figure $output ratio_error_csa_pct]
} -result {0 1000.0}

test cap-bench-floor-above {a C1 of 1.1 fF, over the floor, prints its ratio error} -body {
    lassign [stand_in_run above C1 1.1] code output
    set value [tests::figure $output ratio_error_csa_pct]
    set hand [expr {(46 * $unit_ff / 1.1 / 46 - 1) * 100}]
    expr {abs($value / $hand - 1) <= 1e-3 ? "as by hand" : "$value % against $hand %"}
} -result {as by hand}

test cap-bench-missing-cell {a deck without cap_large fails in ngspice and prints no figure of it} -body {
    lassign [stand_in_run missing C1 49.8002 cap_large] code output
    list [expr {$code ? "failed" : "ran"}] \
        [catch {tests::figure $output ratio_error_large_pct}]
} -result {failed 1}

tests::finish
