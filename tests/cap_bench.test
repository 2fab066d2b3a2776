# ----------------------------------------------------------------------------
# cap_bench.test   capacitor bench against hand figures and broken arrays
# ----------------------------------------------------------------------------
# Needs make all: every run reads build/spice.

source [file join [file dirname [info script]] support common.tcl]
source [file join [file dirname [info script]] support figures.tcl]

set spice_folder [file join $tests::root build spice]

# ============================================================================
# Hand figures
# ============================================================================
# The kit's model of sky130_fd_pr__cap_mim_m3_1 gives 2 fF/um2 on the plate
# grown by 0.15 um each way, with nominal capacitor parameters. One plate of
# 4.84 um square is therefore 2 x 4.99 x 4.99 = 49.8002 fF.

set unit_ff 49.8002

# ============================================================================
# Runs
# ============================================================================

# The bench's printed lines at tt on the schematic, from its run.log, read
# once. signoff sim exits with status 1 when a row is missed; the figures
# are still read then, so that the cases name them.
proc bench_output {} {
    global bench_text
    if {![info exists bench_text]} {
        set out [file join $tests::run signoff]
        if {[catch {exec signoff sim signoff/primitives.toml cap_array --corner tt --schematic \
                --samples 0 --out $out -j 1 2>@1} output options]
                && ![regexp {(?n)^row \S+, missed on the schematic} $output]} {
            return -options $options $output
        }
        set bench_text [tests::read_text [file join $out spec cap_array tt run.log]]
    }
    return $bench_text
}

# The bench deck run by ngspice alone, with the kit's models at tt and the
# given netlists in place of the cells signoff would supply. Returns the
# exit status and the output.
proc direct_run {label cells} {
    global spice_folder
    set deck [split [tests::read_text benches/cap_array.sp] "\n"]
    set lines [list [lindex $deck 0] \
        ".lib [file join $tests::pdk_root sky130A libs.tech combined sky130.lib.spice] tt"]
    foreach cell $cells {
        if {[file pathtype $cell] eq "relative" && [file extension $cell] eq ""} {
            set cell [file join $spice_folder $cell.spice]
        }
        if {![file exists $cell]} {
            error "no $cell; run make all first"
        }
        lappend lines ".include $cell"
    }
    lappend lines {*}[lrange $deck 1 end]

    set folder [tests::folder $label]
    tests::write_text [file join $folder bench.sp] [join $lines "\n"]
    set here [pwd]
    cd $folder
    set code [catch {exec ngspice -b bench.sp 2>@1} output]
    cd $here
    return [list $code $output]
}

proc ideal_c1 {value} {
    set text [tests::read_text [file join $tests::cases cap_csa_ideal_c1.spice]]
    set path [file join [tests::folder ideal] cap_csa.spice]
    tests::write_text $path [string map [list @C1_FF@ $value] $text]
    return $path
}

# ============================================================================
# Bench on the schematic
# ============================================================================
# A bench that swapped C1 and C2 would read 1394 fF on C1 and a ratio error
# of -99.9 %; one a factor of 2 off would be off by 100 % or 50 %. The
# tolerances are a thousandth of the unit and 0.05 points of ratio, well
# inside either fault and outside ngspice's rounding.

test cap-bench-unit {the bench's C1 of cap_csa is one unit of 49.80 fF within 0.1 %} -body {
    set value [tests::figure [bench_output] c1_csa_ff]
    expr {abs($value / $unit_ff - 1) <= 1e-3 ? "one unit" : "$value fF"}
} -result {one unit}

test cap-bench-copy {the bench's C2 of cap_csa is 46 units within 0.1 %} -body {
    set value [tests::figure [bench_output] c2_csa_ff]
    expr {abs($value / (46 * $unit_ff) - 1) <= 1e-3 ? "46 units" : "$value fF"}
} -result {46 units}

test cap-bench-shaper {the bench's C1 and C2 of cap_shaper are 40 units each within 0.1 %} -body {
    set found {}
    foreach name {c1_shaper_ff c2_shaper_ff} {
        set value [tests::figure [bench_output] $name]
        lappend found [expr {abs($value / (40 * $unit_ff) - 1) <= 1e-3 ? "40 units" : "$value fF"}]
    }
    set found
} -result {{40 units} {40 units}}

foreach label {csa shaper small large} {
    test cap-bench-ratio-$label "the bench's ratio error of cap_$label on the schematic is 0 within 0.05 points" -body {
        set value [tests::figure [bench_output] ratio_error_${label}_pct]
        expr {abs($value) <= 0.05 ? "unit-count ratio" : "$value %"}
    } -result {unit-count ratio}
}

# ============================================================================
# Broken arrays
# ============================================================================

test cap-bench-open-port {an open C1 prints 1000 %, which fails its row} -body {
    lassign [direct_run open [list cap_shaper cap_small cap_large \
        [file join $tests::cases cap_csa_open_c1.spice]]] code output
    list $code [tests::figure $output ratio_error_csa_pct] \
        [expr {abs([tests::figure $output ratio_error_small_pct]) <= 0.05}]
} -result {0 1000.0 1}

test cap-bench-floor-below {a C1 of 0.9 fF, under the 1 fF floor, prints 1000 %} -body {
    lassign [direct_run below [list cap_shaper cap_small cap_large [ideal_c1 0.9]]] code output
    list $code [tests::figure $output ratio_error_csa_pct]
} -result {0 1000.0}

test cap-bench-floor-above {a C1 of 1.1 fF, over the floor, prints its ratio error} -body {
    lassign [direct_run above [list cap_shaper cap_small cap_large [ideal_c1 1.1]]] code output
    set value [tests::figure $output ratio_error_csa_pct]
    set hand [expr {(46 * $unit_ff / 1.1 / 46 - 1) * 100}]
    expr {abs($value / $hand - 1) <= 1e-3 ? "as by hand" : "$value % against $hand %"}
} -result {as by hand}

test cap-bench-missing-cell {a deck without cap_large fails in ngspice and prints no figure of it} -body {
    lassign [direct_run missing [list cap_csa cap_shaper cap_small]] code output
    list [expr {$code ? "failed" : "ran"}] \
        [catch {tests::figure $output ratio_error_large_pct}]
} -result {failed 1}

tests::finish
