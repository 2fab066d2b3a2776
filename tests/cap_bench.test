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
# tt. By hand, the capacitance from a top plate to BOTTOM is its units in
# the extracted netlist, each the hand figure above, plus the wiring
# capacitors that the extraction places between the two nets. The bench
# holds B and the other plate at 0 V, so no other wiring carries current.
# The units counted must be those of the recipe, and the bench must agree
# with the hand figure within 0.1 %. A bench that swapped C1 and C2 would
# read 46 times C1 of cap_csa, one a factor of 2 off would be off by 50 %
# or 100 %, and one unit more or less in cap_shaper moves a side by 2.5 %.

# Units and wiring between a top plate and BOTTOM, from the netlist. A node
# NET__piece is a piece of NET.
proc extracted_side {text side} {
    set units  0
    set wiring 0.0
    foreach line [split $text "\n"] {
        set words [regexp -all -inline {\S+} $line]
        if {![llength $words]} {
            continue
        }
        set nets [lmap node [lrange $words 1 2] {lindex [split [string map {__ \x01} $node] \x01] 0}]
        if {[lsort $nets] ne [lsort [list $side BOTTOM]]} {
            continue
        }
        if {[string match -nocase x* [lindex $words 0]] && [lindex $words 3] eq "sky130_fd_pr__cap_mim_m3_1"} {
            incr units
        } elseif {[string match -nocase c* [lindex $words 0]]} {
            set value [lindex $words 3]
            if {![string is double -strict $value]} {
                error "extracted capacitor [lindex $words 0] is '$value', not a capacitance in farads"
            }
            set wiring [expr {$wiring + $value}]
        }
    }
    return [list $units $wiring]
}

proc capacitance_verdict {label side {root ""}} {
    global arrays unit_ff
    set units [lindex [dict get $arrays $label] [expr {$side - 1}]]
    lassign [extracted_side [tests::signoff::netlist primitives cap_$label $root] C$side] counted wiring
    if {$counted != $units} {
        return "$counted units in the extracted netlist, $units in the recipe"
    }
    set hand  [expr {$units * $unit_ff + $wiring * 1e15}]
    set value [bench_figure c${side}_${label}_ff $root]
    if {abs($value / $hand - 1) > 1e-3} {
        return [format "%.2f fF against %.2f fF by hand" $value $hand]
    }
    return "$units units and wiring"
}

foreach {label counts} $arrays {
    foreach side {1 2} {
        set units [lindex $counts [expr {$side - 1}]]
        test cap-bench-c$side-$label "the bench's C$side of cap_$label is its $units units and their wiring to BOTTOM within 0.1 %" -body {
            capacitance_verdict $label $side
        } -result "$units units and wiring"
    }
}

# The made-up cap_small has one unit on C1 and 2.608 fF of wiring to
# BOTTOM, 52.4082 fF by hand, beside wiring to B and a dummy on BOTTOM.
test cap-bench-tolerance {a C1 0.09 % off either way agrees, and 0.11 % off either way does not} -body {
    set root [tests::signoff::made_up cap_bench_small.txt]
    set log [file join $root primitives spec cap_array tt run.log]
    lmap ratio {0.9989 0.9991 1.0009 1.0011} {
        tests::write_text $log "c1_small_ff = [expr {$ratio * (49.8002 + 2.608)}]\n"
        capacitance_verdict small 1 $root
    }
} -result {{52.35 fF against 52.41 fF by hand} {1 units and wiring} {1 units and wiring} {52.47 fF against 52.41 fF by hand}}

test cap-bench-count {a netlist with another unit count than the recipe's fails} -body {
    capacitance_verdict small 2 [tests::signoff::made_up cap_bench_small.txt]
} -result {1 units in the extracted netlist, 2 in the recipe}

test cap-bench-garbled-wiring {a wiring capacitor that is no number fails} -body {
    extracted_side "Cw7 BOTTOM__a C1__b 6.5e-16f\n" C1
} -returnCodes error -result {extracted capacitor Cw7 is '6.5e-16f', not a capacitance in farads}

test cap-bench-missing-netlist {a run without the array's extracted netlist fails} -body {
    catch {capacitance_verdict large 1 [tests::signoff::made_up cap_bench_small.txt]} message options
    dict get $options -errorcode
} -result {TESTS SIGNOFF missing}

test cap-bench-planted {a bench that swapped C1 and C2 of cap_csa fails the comparison} -body {
    capacitance_verdict csa 1 [tests::signoff::made_up cap_bench_planted.txt]
} -result {2391.68 fF against 52.34 fF by hand}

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
