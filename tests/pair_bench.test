# ----------------------------------------------------------------------------
# pair_bench.test   pair bench's offset against hand figures
# ----------------------------------------------------------------------------

source [file join [file dirname [info script]] support common.tcl]
source [file join [file dirname [info script]] support figures.tcl]
source [file join [file dirname [info script]] support signoff_run.tcl]

# ============================================================================
# Runs
# ============================================================================

# The bench deck run by ngspice on the ideal pairs of
# tests/cases/pair_ideal_offset.spice, in a folder of its own.
proc stand_in_output {} {
    set deck [split [tests::read_text benches/pair.sp] "\n"]
    set lines [list [lindex $deck 0] ".param vdd=3.3" \
        ".include [file join $tests::cases pair_ideal_offset.spice]"]
    set folder [tests::folder stand_in]
    tests::write_text [file join $folder pair.sp] [join [concat $lines [lrange $deck 1 end]] "\n"]
    set here [pwd]
    cd $folder
    set code [catch {exec ngspice -b pair.sp 2>@1} output options]
    cd $here
    if {$code} {
        return -options $options "ngspice failed on the stand-in deck: $output"
    }
    return $output
}

# ============================================================================
# Sense
# ============================================================================
# The small stand-in sees GB 2 mV high, which 2 mV more on GA balances, so
# the bench must read +2 mV and the other pairs 0 mV. A bench with the sign
# turned would read -2 mV and one with a slope off by two 1 mV or 4 mV.

test pair-bench-sense {2 mV on the B side reads as +2 mV of offset within 2 %} -body {
    set output [stand_in_output]
    set offset [tests::figure $output offset_small_mv]
    list [expr {abs($offset - 2.0) <= 0.04 ? "2 mV" : "$offset mV"}] \
        [expr {abs([tests::figure $output offset_input_mv]) <= 1e-3}] \
        [expr {abs([tests::figure $output offset_large_mv]) <= 1e-3}]
} -result {{2 mV} 1 1}

# ============================================================================
# Mismatch against Pelgrom
# ============================================================================
# sigma = Avt / sqrt(W L) for the pair's difference, with the kit's Avt of
# 18.5 mV um for a pair that the sizing report draws (section 7) and
# W L = 2.5 um2 a unit. The primitives' sign-off run gives 30 samples of each
# pair on its extracted layout at tt. The sigma of 30 samples spreads by
# about 13 %, and the sizing draws Avt at another current, so the cases
# allow 35 %: a figure off by two falls outside.

proc sigma_verdict {cell units {root ""}} {
    set hand  [expr {18.5 / sqrt(2.5 * $units)}]
    set sigma [tests::signoff::sigma \
        [tests::signoff::samples primitives pair tt offset_${cell}_mv 30 $root]]
    expr {abs($sigma / $hand - 1) <= 0.35 ? "agrees" : [format "sigma %.3f mV, hand %.3f mV" $sigma $hand]}
}

foreach {cell units} {input 64 small 4 large 32} {
    test pair-bench-sigma-$cell "$cell pair: offset sigma of 30 samples within 35 % of Avt over the root of its area" -body {
        sigma_verdict $cell $units
    } -result agrees
}

test pair-bench-sigma-planted {30 offsets of twice the hand sigma fail the comparison} -body {
    sigma_verdict input 64 [tests::signoff::made_up pair_sigma_planted.txt]
} -result {sigma 2.925 mV, hand 1.463 mV}

tests::finish
