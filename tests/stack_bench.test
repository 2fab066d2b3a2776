# ----------------------------------------------------------------------------
# stack_bench.test   stack bench: string-count ratio and hand sigma
# ----------------------------------------------------------------------------

source [file join [file dirname [info script]] support common.tcl]
source [file join [file dirname [info script]] support figures.tcl]
source [file join [file dirname [info script]] support signoff_run.tcl]
source [file join $tests::root leaf leaf.tcl]

# ============================================================================
# Hand comparison of the ratio
# ============================================================================
# By hand a stack of P strings carries P times the current of one string of
# its leaf at the same gate and drain, so the ratio error is 0. The
# primitives' sign-off run reads it on the extracted layout at tt, where the
# leaves' contact columns move it by under 1 point (the pending list,
# stack_ratio_small and stack_ratio_large). A bench that compared the large
# stack with the bank's 16 strings in sum would read -75 %, and one that
# left out the factor 4 would read +300 %. The tolerance of 1 point is a
# 75th of the smallest such fault.

proc ratio_verdict {figure {name primitives} {root ""}} {
    set value [tests::signoff::figure $name stack tt $figure $root]
    expr {abs($value) <= 1 ? "string-count ratio" : "$value %"}
}

test stack-bench-ratio-large {the bench's ratio error of stack_large at tt is the string count's within 1 point} -body {
    ratio_verdict ratio_error_large_pct
} -result {string-count ratio}

test stack-bench-ratio-small {the bench's ratio error of stack_small at tt is the string count's within 1 point} -body {
    ratio_verdict ratio_error_small_pct
} -result {string-count ratio}

test stack-bench-ratio-past {ratio errors 0.01 points past the tolerance on either side fail} -body {
    set root [tests::signoff::made_up stack_bench_planted.txt]
    list [ratio_verdict ratio_error_large_pct stack_past $root] \
         [ratio_verdict ratio_error_small_pct stack_past $root] \
         [ratio_verdict ratio_error_large_pct stack_inside $root] \
         [ratio_verdict ratio_error_small_pct stack_inside $root]
} -result {{-1.01 %} {1.01 %} {string-count ratio} {string-count ratio}}

test stack-bench-ratio-bank {a bench that compared the stack with the bank's sum fails} -body {
    ratio_verdict ratio_error_large_pct stack_bank [tests::signoff::made_up stack_bench_planted.txt]
} -result {-75.0 %}

test stack-bench-ratio-missing {a run that printed no ratio error of stack_large fails and names the figure} -body {
    catch {ratio_verdict ratio_error_large_pct stack_missing \
        [tests::signoff::made_up stack_bench_planted.txt]} message options
    list [dict get $options -errorcode] $message
} -result {{TESTS FIGURE missing} {sign-off run stack_missing, stack/tt: figure ratio_error_large_pct: not printed}}

test stack-bench-ratio-garbled {a ratio error that is no number fails} -body {
    catch {ratio_verdict ratio_error_large_pct stack_garbled \
        [tests::signoff::made_up stack_bench_planted.txt]} message options
    dict get $options -errorcode
} -result {TESTS FIGURE garbled}

# ============================================================================
# Hand comparison of the mismatch
# ============================================================================
# The kit's one mismatch term for the leaf's device is a threshold sigma of
# sw_mm_vth0 over the root of W L. In a string of S leaves in saturation
# the gradual-channel model weighs leaf k by the root of 1 - (k - 1) / S
# less the root of 1 - k / S, from source to drain, and the string's
# threshold sigma is the leaf's times the root of the weights' squares.
# The large stack's P strings and the bank's mean of 16 add in quadrature,
# and the bench's gm/I at tt turns the threshold into current. The sigma of
# 30 samples spreads by about 13 % at one standard error, and the
# gradual-channel weights stand about 3 % from the kit's, so the cases
# allow 35 %. A stack without mismatch of its own would read 55 % low, and
# a bench that compared it with one string in place of the bank's mean
# 100 % high.

set tolerance 0.35

proc kit_threshold_sigma {device leaf} {
    set path [file join $tests::pdk_root sky130A libs.tech combined continuous models_global.spice]
    if {![regexp "sw_mm_vth0_${device}\\s*=\\s*(\\S+)" [tests::read_text $path] -> coefficient]} {
        error "no sw_mm_vth0 of $device in $path"
    }
    set w [dict get $leaf::table $leaf w]
    set l [dict get $leaf::table $leaf l]
    return [expr {$coefficient / sqrt($w * $l)}]
}

proc string_weight {series} {
    set sum 0.0
    for {set k 1} {$k <= $series} {incr k} {
        set weight [expr {sqrt(1 - ($k - 1.0) / $series) - sqrt(1 - double($k) / $series)}]
        set sum [expr {$sum + $weight ** 2}]
    }
    return [expr {sqrt($sum)}]
}

proc hand_sigma_pct {{root ""}} {
    source [file join $tests::root blocks primitives.tcl]
    if {![regexp -- {-leaf (\S+) -series ([0-9]+) -parallel ([0-9]+)} \
            [dict get $primitives stack_large] -> leaf series parallel]} {
        error "no -leaf, -series and -parallel in the recipe of stack_large"
    }
    set device [dict get $leaf::table $leaf device]
    set gm_over_id [tests::signoff::figure primitives stack tt gm_over_id_large_per_v $root]
    set sigma_vt [expr {[kit_threshold_sigma $device $leaf] * [string_weight $series]}]
    return [expr {100 * $gm_over_id * $sigma_vt * sqrt(1.0 / $parallel + 1.0 / 16)}]
}

proc agrees {sigma hand} {
    global tolerance
    expr {abs($sigma / $hand - 1) <= $tolerance ? "agrees" : "sigma $sigma %, hand $hand %"}
}

test stack-bench-string-weight {four leaves in series weigh 0.58 of one, and one leaf 1} -body {
    list [format %.3f [string_weight 4]] [format %.3f [string_weight 1]]
} -result {0.580 1.000}

test stack-bench-hand-sigma {the hand sigma of stack_large's ratio at the run's gm/I is 0.71 %} -body {
    format %.2f [hand_sigma_pct]
} -result 0.71

test stack-bench-sigma {the ratio error's sigma over 30 samples at tt agrees with the hand figure within 35 %} -body {
    agrees [tests::signoff::sigma [tests::signoff::samples primitives stack tt ratio_error_large_pct 30]] \
        [hand_sigma_pct]
} -result agrees

test stack-bench-sigma-no-mismatch {30 ratio errors with the bank's spread alone fail the comparison} -body {
    set values {}
    for {set k 1} {$k <= 30} {incr k} {
        lappend values [expr {$k % 2 ? -0.21 : -0.83}]
    }
    agrees [tests::signoff::sigma $values] [hand_sigma_pct]
} -match glob -result {sigma 0.31* %, hand 0.70* %}

test stack-bench-sigma-just-past {a sigma 1 % past the tolerance on either side does not agree} -body {
    set hand [hand_sigma_pct]
    list [agrees [expr {$hand * (1 + $tolerance + 0.01)}] $hand] \
         [agrees [expr {$hand * (1 - $tolerance - 0.01)}] $hand] \
         [agrees [expr {$hand * (1 + $tolerance - 0.01)}] $hand] \
         [agrees [expr {$hand * (1 - $tolerance + 0.01)}] $hand]
} -match glob -result {{sigma * %, hand * %} {sigma * %, hand * %} agrees agrees}

test stack-bench-sigma-missing-gm {a run that printed no gm/I fails and names the figure} -body {
    catch {hand_sigma_pct [tests::signoff::made_up stack_bench_planted.txt]} message options
    list [dict get $options -errorcode] $message
} -result {{TESTS FIGURE missing} {sign-off run primitives, stack/tt: figure gm_over_id_large_per_v: not printed}}

tests::finish
