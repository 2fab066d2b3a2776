# ----------------------------------------------------------------------------
# bench.test   mirror bench's ratio error against the unit count
# ----------------------------------------------------------------------------

source [file join [file dirname [info script]] support common.tcl]
source [file join [file dirname [info script]] support figures.tcl]
source [file join [file dirname [info script]] support signoff_run.tcl]

# ============================================================================
# Hand comparison
# ============================================================================
# mirror_p14_small has one input unit and four output units of one leaf, and
# the bench holds both drains at the diode's voltage, so by hand the output
# carries four times the input and the ratio error is 0. The primitives'
# sign-off run reads it on the extracted layout at tt, where only the
# wiring's resistance moves it, by under 0.01 points. A bench that divided
# by 2 or 8 in place of 4 would read +100 % or -50 %, and one that swapped
# input and output near -75 % or +300 %. The tolerance of 0.05 points is a
# thousandth of the smallest such fault.

proc ratio_verdict {{root ""}} {
    set value [tests::signoff::figure primitives mirror tt ratio_error_small_pct $root]
    expr {abs($value) <= 0.05 ? "unit-count ratio" : "$value %"}
}

test bench-ratio-error-hand {the bench's ratio error of mirror_p14_small at tt is the unit count's within 0.05 points} -body {
    ratio_verdict
} -result {unit-count ratio}

test bench-ratio-error-planted {a ratio error of +100 %, a bench that divided by 2, fails the comparison} -body {
    ratio_verdict [tests::signoff::made_up bench_ratio_planted.txt]
} -result {100.0 %}

tests::finish
