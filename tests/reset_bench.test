# ----------------------------------------------------------------------------
# reset_bench.test   reset copy bench: stand-ins, failures and hand figure
# ----------------------------------------------------------------------------

source [file join [file dirname [info script]] support common.tcl]
source [file join [file dirname [info script]] support figures.tcl]
source [file join [file dirname [info script]] support signoff_run.tcl]
source [file join $tests::root leaf leaf.tcl]

set bench [file join $tests::root benches reset_copy.sp]

# ============================================================================
# Runs
# ============================================================================

# The bench with a stand-in reset_csa from tests/cases, or with none, run by
# ngspice in a folder of its own at ileak. The deck's title line stays
# first. ngspice exits with status 1 when it finds no operating point or no
# cell; its output is judged all the same.
proc stub_output {case {ileak 10p} {scale 1}} {
    global bench
    set lines [split [tests::read_text $bench] "\n"]
    set head [list [lindex $lines 0] ".param vdd=3.3"]
    set deck [join [concat $head [lrange $lines 1 end] [list ".param ileak=$ileak"]] "\n"]
    set folder [tests::folder stub]
    if {$case ne ""} {
        set text [string map [list @SCALE@ $scale] [tests::read_text [file join $tests::cases $case]]]
        tests::write_text [file join $folder cell.spice] $text
        set deck [join [concat $head [list ".include cell.spice"] [lrange $lines 1 end] \
            [list ".param ileak=$ileak"]] "\n"]
    }
    tests::write_text [file join $folder bench.sp] $deck
    set here [pwd]
    cd $folder
    catch {exec ngspice -b bench.sp 2>@1} output
    cd $here
    return $output
}

# The ratio error's sigma over the 30 samples at tt and 10 pA of the
# primitives' sign-off run, on the extracted layout.
proc sample_sigma {{root ""}} {
    tests::signoff::sigma \
        [tests::signoff::samples primitives reset_copy tt_ileak_1e-11 copy_error_pct 30 $root]
}

# Bounds of a row of signoff/primitives.toml, as {min max}.
proc row_limits {row} {
    set text [tests::read_text [file join $tests::root signoff primitives.toml]]
    set found {}
    foreach block [lrange [split [string map {"\[\[spec\]\]" "\x01"} $text] "\x01"] 1 end] {
        if {[regexp "(?n)^name\\s*=\\s*\"$row\"" $block]
                && [regexp {(?n)^min\s*=\s*(\S+)} $block -> low]
                && [regexp {(?n)^max\s*=\s*(\S+)} $block -> high]} {
            set found [list $low $high]
        }
    }
    if {![llength $found]} {
        error "no row $row with min and max in signoff/primitives.toml"
    }
    return $found
}

# ============================================================================
# Stand-ins with a set ratio
# ============================================================================
# The ideal copies are @SCALE@ times 1 / 46 of the element, so the bench
# must read @SCALE@ less one, in %. The loop holds the element at ileak.

test reset-bench-ratio-from-stub {a copy 0.05 % high in resistance reads +0.05 % at 10 pA and 0.7 pA} -body {
    set found {}
    foreach ileak {10p 0.7p} {
        lappend found [format %.4f [tests::figure [stub_output reset_csa_ideal.spice $ileak 1.0005] copy_error_pct]]
    }
    set found
} -result {0.0500 0.0500}

test reset-bench-element-carries-ileak {the element carries ileak, with under 1e-18 A of excess, at both leakages} -body {
    set found {}
    foreach {ileak pa} {10p 10 0.7p 0.7} {
        set output [stub_output reset_csa_ideal.spice $ileak]
        lappend found [expr {abs([tests::figure $output element_pa] / $pa - 1) <= 1e-5
                             && abs([tests::figure $output excess_fa]) < 1e-3}]
    }
    set found
} -result {1 1}

# A copy 0.01 points past the corner row's bound on either side must read
# past it, and so fail the row.
test reset-bench-just-past-max {a copy error 0.01 points above the row's max reads above it} -body {
    lassign [row_limits reset_copy_ratio] low high
    set value [tests::figure [stub_output reset_csa_ideal.spice 10p [expr {1 + ($high + 0.01) / 100}]] \
        copy_error_pct]
    list [expr {$value > $high}] [format %.4f [expr {$value - $high}]]
} -result {1 0.0100}

test reset-bench-just-past-min {a copy error 0.01 points below the row's min reads below it} -body {
    lassign [row_limits reset_copy_ratio] low high
    set value [tests::figure [stub_output reset_csa_ideal.spice 10p [expr {1 + ($low - 0.01) / 100}]] \
        copy_error_pct]
    list [expr {$value < $low}] [format %.4f [expr {$value - $low}]]
} -result {1 -0.0100}

# ============================================================================
# Failed measurements
# ============================================================================

test reset-bench-open-copy {copies that carry nothing print 1000 %, which fails the row} -body {
    tests::figure [stub_output reset_csa_open_copy.spice] copy_error_pct
} -result 1000.0

test reset-bench-no-operating-point {with no operating point the output level prints no number} -body {
    set output [stub_output reset_csa_no_operating_point.spice]
    catch {tests::figure $output source_v} message options
    list [tests::figure $output copy_error_pct] [dict get $options -errorcode]
} -result {1000.0 {TESTS FIGURE garbled}}

test reset-bench-missing-cell {a deck without reset_csa prints no ratio error} -body {
    catch {tests::figure [stub_output ""] copy_error_pct} message options
    dict get $options -errorcode
} -result {TESTS FIGURE missing}

# ============================================================================
# Hand comparison
# ============================================================================
# In weak inversion a threshold step of sigma_VT moves the current by
# sigma_VT / (n UT). The element and the mean of its 46 copies differ by
# sigma_VT sqrt(1 + 1/N), so the ratio's sigma is
# sigma_VT sqrt(1 + 1/N) / (n UT). sigma_VT is the kit's Avt for a pair
# over the root of twice the gate area, and Avt and n at tt and 10 pA come
# from the sizing report (section 7). The sigma of 30 samples spreads by
# about 13 % at one standard error, and the report's Avt, drawn over 200
# instances at its own operating point, by about 5 %, so the cases allow
# 35 %. A bench that compared two single devices would read 41 % high, one
# without mismatch 100 % low.

set tolerance 0.35

proc hand_sigma_pct {} {
    set report [tests::read_text [file join $tests::root sizing report.md]]
    if {![regexp {The reset element gives [0-9.]+ mV, an Avt of ([0-9.]+) mV um} $report -> avt]} {
        error "no Avt of the reset element in sizing/report.md"
    }
    if {![regexp {(?n)^\| tt \| mos_tt \| 10 pA \| ([0-9.]+) \|} $report -> n]} {
        error "no n at tt and 10 pA in sizing/report.md"
    }
    source [file join $tests::root blocks primitives.tcl]
    if {![regexp -- {-ratio \{1 ([0-9]+)\}} [dict get $primitives reset_csa] -> copies]} {
        error "no ratio 1:N in the recipe of reset_csa"
    }
    set w [dict get $leaf::table pfet_reset w]
    set l [dict get $leaf::table pfet_reset l]
    set ut [expr {1.380649e-23 * 300.15 / 1.602176634e-19}]
    set sigma_vt [expr {$avt * 1e-3 / sqrt(2 * $w * $l)}]
    return [expr {100 * $sigma_vt * sqrt(1 + 1.0 / $copies) / ($n * $ut)}]
}

proc agrees {sigma hand} {
    global tolerance
    expr {abs($sigma / $hand - 1) <= $tolerance ? "agrees" : "sigma $sigma %, hand $hand %"}
}

test reset-bench-hand-sigma {the hand sigma of the ratio from the report's Avt and n is 2.06 %} -body {
    format %.2f [hand_sigma_pct]
} -result 2.06

test reset-bench-sigma {the ratio error's sigma over 30 samples at tt and 10 pA agrees with the hand figure within 35 %} -body {
    agrees [sample_sigma] [hand_sigma_pct]
} -result agrees

test reset-bench-sigma-planted {30 ratio errors of twice the hand sigma fail the comparison} -body {
    agrees [sample_sigma [tests::signoff::made_up reset_sigma_planted.txt]] [hand_sigma_pct]
} -match glob -result {sigma 4.1* %, hand 2.06* %}

test reset-bench-sigma-just-past {a sigma 1 % past the tolerance does not agree} -body {
    set hand [hand_sigma_pct]
    list [agrees [expr {$hand * (1 + $tolerance + 0.01)}] $hand] \
         [agrees [expr {$hand * (1 - $tolerance - 0.01)}] $hand] \
         [agrees [expr {$hand * (1 + $tolerance - 0.01)}] $hand]
} -match glob -result {{sigma * %, hand * %} {sigma * %, hand * %} agrees}

tests::finish
