# ----------------------------------------------------------------------------
# figures.test   the "name = number" reader of bench output
# ----------------------------------------------------------------------------

source [file join [file dirname [info script]] support common.tcl]
source [file join [file dirname [info script]] support figures.tcl]

set bench_output {No. of Data Rows : 1
ratio_error_small_pct = 1.32783E-11
ratio_error_large_pct = -0.0965445
ratio_error_small_pct_spread = 7
vsg_small_v = 1.49786
Note: Simulation executed from .control section}

test figures-plain {a figure in plain decimals is read} -body {
    tests::figure $bench_output vsg_small_v
} -result 1.49786

test figures-exponent {a figure in exponent form is read} -body {
    tests::figure $bench_output ratio_error_small_pct
} -result 1.32783e-11

test figures-negative {a negative figure is read} -body {
    tests::figure $bench_output ratio_error_large_pct
} -result -0.0965445

test figures-zero {a printed zero reads as zero} -body {
    tests::figure "offset_mv = 0" offset_mv
} -result 0.0

test figures-missing {a figure that is not printed fails} -body {
    tests::figure $bench_output ratio_error_n11_small_pct
} -returnCodes error -result {figure ratio_error_n11_small_pct: not printed}

test figures-nan {a figure printed as nan fails} -body {
    tests::figure "ratio_error_small_pct = nan" ratio_error_small_pct
} -returnCodes error -result {figure ratio_error_small_pct: 'nan' is not a number}

test figures-garbled {a figure printed as 1.2.3 fails} -body {
    tests::figure "ratio_error_small_pct = 1.2.3" ratio_error_small_pct
} -returnCodes error -result {figure ratio_error_small_pct: '1.2.3' is not a number}

test figures-empty {a figure printed without a value fails} -body {
    tests::figure "ratio_error_small_pct = " ratio_error_small_pct
} -returnCodes error -result {figure ratio_error_small_pct: '' is not a number}

test figures-unexpanded {an ngspice vector that was never set fails} -body {
    tests::figure {input_unit_a = $&input_unit} input_unit_a
} -returnCodes error -result {figure input_unit_a: '$&input_unit' is not a number}

test figures-repeated {a figure printed twice fails} -body {
    tests::figure "gain_db = 40\ngain_db = 41" gain_db
} -returnCodes error -result {figure gain_db: printed 2 times}

tests::finish
