# ----------------------------------------------------------------------------
# pair_bench.test   pair bench's offset against hand figures
# ----------------------------------------------------------------------------
# Needs make all: both runs read build/spice.

source [file join [file dirname [info script]] support common.tcl]
source [file join [file dirname [info script]] support figures.tcl]

# ============================================================================
# Runs
# ============================================================================

# The mismatch line of the bench at tt on the schematics, 30 samples.
# signoff sim exits with status 1 when a row is missed; the line is still
# read then, so that the comparison names the figure.
proc mismatch_line {} {
    global mismatch_text
    if {![info exists mismatch_text]} {
        set out [file join $tests::run signoff]
        if {[catch {exec signoff sim signoff/primitives.toml pair --corner tt --schematic \
                --samples 30 --out $out -j 2 2>@1} output options]
                && ![regexp {(?n)^row \S+, missed on the schematic} $output]} {
            return -options $options $output
        }
        if {![regexp {(?n)^pair tt mismatch: (.*)$} $output -> mismatch_text]} {
            error "no mismatch line in: $output"
        }
    }
    return $mismatch_text
}

proc sigma_of {figure} {
    if {![regexp "$figure=\\S+\\(sigma (\[0-9.eE+-\]+)\\)" [mismatch_line] -> sigma]} {
        error "no sigma of $figure in: [mismatch_line]"
    }
    return $sigma
}

# The bench deck with a known step on one pair's GB, run at tt with the
# kit's models and the built netlists.
proc stepped_output {step} {
    set deck [tests::read_text benches/pair.sp]
    set deck [string map [list "Vgb_small gb_small 0 1.0" "Vgb_small gb_small 0 [expr {1.0 + $step}]"] $deck]
    set lines [split $deck "\n"]
    set header [list [lindex $lines 0] \
        ".lib \"$tests::pdk_root/sky130A/libs.tech/ngspice/sky130.lib.spice\" tt" \
        ".param vdd=3.3" ".options gmin=1e-15"]
    foreach cell {pair_input pair_small pair_large} {
        set path [file join $tests::root build spice $cell.spice]
        if {![file exists $path]} {
            error "no $path; run make all first"
        }
        lappend header ".include \"$path\""
    }
    set folder [tests::folder stepped]
    tests::write_text [file join $folder pair.sp] [join [concat $header [lrange $lines 1 end]] "\n"]
    set here [pwd]
    cd $folder
    set code [catch {exec ngspice -b pair.sp 2>@1} output options]
    cd $here
    if {$code} {
        return -options $options "ngspice failed on the stepped deck"
    }
    return $output
}

# ============================================================================
# Cases
# ============================================================================

# A step of +2 mV on GB is balanced by +2 mV on GA, so the bench must read
# +2 mV. A bench with the sign turned would read -2 mV and one with a slope
# off by two would read 1 mV or 4 mV. The step is small against the pair's
# linear range, so 2 % holds it.
test pair-bench-sense {a 2 mV step on GB reads as +2 mV of offset within 2 %} -body {
    set offset [tests::figure [stepped_output 0.002] offset_small_mv]
    expr {abs($offset - 2.0) <= 0.04 ? "2 mV" : "$offset mV"}
} -result {2 mV}

# Pelgrom: sigma = Avt / sqrt(W L) for the pair's difference, with the kit's
# Avt of 18.5 mV um for a pair that the sizing report draws (section 7) and
# W L = 2.5 um2 a unit. The sigma of 30 samples spreads by about 13 %, and
# the sizing draws Avt at another current, so the cases allow 35 %: a
# figure off by two falls outside.
foreach {cell units} {input 64 small 4 large 32} {
    test pair-bench-sigma-$cell "$cell pair: offset sigma of 30 samples within 35 % of Avt over the root of its area" -body {
        set hand [expr {18.5 / sqrt(2.5 * $units)}]
        set sigma [sigma_of offset_${cell}_mv]
        expr {abs($sigma / $hand - 1) <= 0.35 ? "agrees" : "sigma $sigma mV, hand $hand mV"}
    } -result agrees
}

tests::finish
