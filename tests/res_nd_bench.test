# ----------------------------------------------------------------------------
# res_nd_bench.test   n-diffusion bench: tap and series errors, hand figure
# ----------------------------------------------------------------------------

source [file join [file dirname [info script]] support common.tcl]
source [file join [file dirname [info script]] support figures.tcl]
source [file join [file dirname [info script]] support signoff_run.tcl]
source [file join $tests::root leaf leaf.tcl]
source [file join $tests::root sizing physics.tcl]
source [file join $tests::root sizing kit.tcl]

set bench [file join $tests::root benches res_nd.sp]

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

# The bench's printed lines at tt on the extracted layouts, from the
# primitives' sign-off run.
proc bench_output {{root ""}} {
    tests::signoff::log primitives res_nd tt $root
}

set figures {
    tap_error_max_small_pct    tap_error_min_small_pct
    tap_error_max_large_pct    tap_error_min_large_pct
    series_error_large_pct     series_error_bias_pct
    series_error_reference_pct series_error_reset_pct
    tap_error_reference_pct
}

# Each figure rounded to 1e-6 points, so that a zero carries no sign.
proc figures_of {output} {
    global figures
    set values {}
    foreach name $figures {
        set value [tests::figure $output $name]
        lappend values [format %.6f [expr {round($value * 1e6) / 1e6}]]
    }
    return $values
}

proc formatted {values} {
    lmap value $values {format %.6f $value}
}

# ============================================================================
# Greatest and least tap error, series error
# ============================================================================
# The stand-ins put the same errors on the taps in both orders, the large
# string 1 % over and under 8 times the small one, and the bias strings
# over and under their share of it.

test res_nd_bench-falling {greatest error on the first tap and least on the last are found, and a string 1 % long} -body {
    figures_of [stub_output res_nd_errors_falling.sp]
} -result [formatted {3 -2 2 -1 1 1 0 0.5 2}]

test res_nd_bench-rising {least error on the first tap and greatest on the last are found, and a string 1 % short} -body {
    figures_of [stub_output res_nd_errors_rising.sp]
} -result [formatted {3 -2 2 -1 -1 -1 0 -0.5 -2}]

test res_nd_bench-ratio-from-stub {a stand-in's ratio prints as its resistance from A over the string's} -body {
    format %.6f [tests::figure [stub_output res_nd_errors_falling.sp] ratio_small_t2]
} -result 0.505000

test res_nd_bench-segment-from-stub {the small stand-in of 4 kOhm prints 1 kOhm a segment} -body {
    format %.3f [tests::figure [stub_output res_nd_errors_rising.sp] segment_small_ohm]
} -result 1000.000

# ============================================================================
# Failed measurements
# ============================================================================

test res_nd_bench-open-tap {a tap with no node fails its string's two tap figures and leaves the rest} -body {
    figures_of [stub_output res_nd_open_tap.sp]
} -result [formatted {1000 -1000 0 0 0 0 0 0 0}]

test res_nd_bench-open-tap-ratio {the open tap's ratio prints no number} -body {
    catch {tests::figure [stub_output res_nd_open_tap.sp] ratio_small_t2} message options
    dict get $options -errorcode
} -result {TESTS FIGURE garbled}

test res_nd_bench-no-operating-point {with no operating point every figure prints as failing} -body {
    figures_of [stub_output res_nd_no_operating_point.sp]
} -result [formatted {1000 -1000 1000 -1000 1000 1000 1000 1000 1000}]

test res_nd_bench-no-operating-point-segment {with no operating point the segment prints no number} -body {
    catch {tests::figure [stub_output res_nd_no_operating_point.sp] segment_small_ohm} message options
    dict get $options -errorcode
} -result {TESTS FIGURE garbled}

# ============================================================================
# Kit's sheet and width
# ============================================================================
# Made-up kits under nokit, built from tests/cases: a sheet of 110 ohm a
# square and a widening of 0.02 um plus twice 10 nm.

proc nd_kit {models res_nom fet_tt} {
    set root [tests::folder nokit]
    set folder [file join $root sky130A libs.tech combined continuous]
    file mkdir $folder
    foreach {case name} [list $models models_resistors.spice $res_nom parameters_res_nom.spice \
            $fet_tt parameters_fet_tt.spice] {
        if {$case ne ""} {
            file copy [file join $tests::cases $case] [file join $folder $name]
        }
    }
    return $root
}

proc nd_sheet_in {root process} {
    set saved $::env(PDK_ROOT)
    set ::env(PDK_ROOT) $root
    set code [catch {sizing::kit::nd_sheet $process} result]
    set ::env(PDK_ROOT) $saved
    if {$code} {
        return [list failed $result]
    }
    return [lmap value $result {format %.4f $value}]
}

test res_nd_bench-sheet-made-up {the made-up kit's sheet is 110 ohm a square and its widening 0.04 um} -body {
    nd_sheet_in [nd_kit nd_kit_models_resistors.spice nd_kit_parameters_res_nom.spice \
        nd_kit_parameters_fet_tt.spice] tt
} -result {110.0000 0.0400}

test res_nd_bench-sheet-garbled-model {an rndiff model whose width term has another form fails} -body {
    lassign [nd_sheet_in [nd_kit nd_kit_models_resistors_garbled.spice nd_kit_parameters_res_nom.spice \
        nd_kit_parameters_fet_tt.spice] tt] verdict message
    list $verdict [string match "*no n-diffusion sheet and width*" $message]
} -result {failed 1}

test res_nd_bench-sheet-garbled-sheet {a sheet written without its corner term fails} -body {
    lassign [nd_sheet_in [nd_kit nd_kit_models_resistors.spice nd_kit_parameters_res_nom_garbled.spice \
        nd_kit_parameters_fet_tt.spice] tt] verdict message
    list $verdict [string match "*no sw_rdn in a form*" $message]
} -result {failed 1}

test res_nd_bench-sheet-missing-parameters {a kit without its FET parameters fails} -body {
    lassign [nd_sheet_in [nd_kit nd_kit_models_resistors.spice nd_kit_parameters_res_nom.spice ""] tt] \
        verdict message
    list $verdict [string match "*parameters_fet_tt.spice is missing" $message]
} -result {failed 1}

test res_nd_bench-sheet-missing-models {a kit without its resistor models fails} -body {
    lassign [nd_sheet_in [nd_kit "" nd_kit_parameters_res_nom.spice nd_kit_parameters_fet_tt.spice] tt] \
        verdict message
    list $verdict [string match "*models_resistors.spice is missing" $message]
} -result {failed 1}

test res_nd_bench-sheet-unknown-process {an unknown process fails} -body {
    lindex [nd_sheet_in $tests::pdk_root nokit] 0
} -result failed

# ============================================================================
# Hand comparison
# ============================================================================
# One segment of res_nd_small, extracted, at tt and 27 C, against the kit's
# sheet times the drawn L over the drawn W with the kit's widening, all read
# from the kit at test time. The hand figure is the body alone. Extraction
# adds each segment's two contact ends, four contacts and 1.38 um of
# n-diffusion each, which come to about 5 % of the body, and ngspice takes
# the temperature card about 27 C where the kit writes 30 C, 0.4 % apart.
# The window of -1 % to +8 % holds both with room. A body of half or twice
# its length (-50 %, +100 %) falls outside it, and so does one of res_seg's
# width (+19 %).

proc hand_verdict {simulated hand} {
    set ratio [expr {$simulated / $hand}]
    if {$ratio < 0.99 || $ratio > 1.08} {
        return [format "%.4f of the hand figure, outside 0.99 to 1.08" $ratio]
    }
    return within
}

test res_nd_bench-window-edges {the window takes 0.991 and 1.079 of the hand figure and refuses 0.989 and 1.081} -body {
    lmap ratio {0.989 0.991 1.079 1.081} {hand_verdict $ratio 1.0}
} -result {{0.9890 of the hand figure, outside 0.99 to 1.08} within within {1.0810 of the hand figure, outside 0.99 to 1.08}}

test res_nd_bench-hand-temperature {the hand comparison's run is at 27 C} -body {
    regexp {Doing analysis at TEMP = 27\.0+ } [bench_output]
} -result 1

proc segment_verdict {{root ""}} {
    lassign [sizing::kit::nd_sheet tt] sheet widening
    set w [dict get $leaf::table res_nd w]
    set l [dict get $leaf::table res_nd l]
    set hand [expr {$sheet * $l / ($w + $widening)}]
    hand_verdict [tests::figure [bench_output $root] segment_small_ohm] $hand
}

test res_nd_bench-hand-segment {one extracted res_nd segment at tt is the kit's sheet times L over the widened W, within -1 % and +8 %} -body {
    segment_verdict
} -result within

test res_nd_bench-hand-planted {a segment of twice the sign-off run's, as a body of twice its length, fails the comparison} -body {
    segment_verdict [tests::signoff::made_up res_nd_bench_planted.txt]
} -match glob -result {2.09* of the hand figure, outside 0.99 to 1.08}

tests::finish
