# ----------------------------------------------------------------------------
# signoff_run.test   reading figures from sign-off runs, and its failures
# ----------------------------------------------------------------------------

source [file join [file dirname [info script]] support common.tcl]
source [file join [file dirname [info script]] support figures.tcl]
source [file join [file dirname [info script]] support signoff_run.tcl]

# A sign-off folder holding the runs of tests/cases/signoff_runs.txt, with
# the case report in place of the made-up one.
proc runs_with_report {report} {
    set root [tests::signoff::made_up signoff_runs.txt]
    file copy -force [file join $tests::cases $report] [file join $root primitives report.json]
    return $root
}

proc error_code {script} {
    catch {uplevel 1 $script} message options
    list [lrange [dict get $options -errorcode] 0 2] $message
}

set runs [tests::signoff::made_up signoff_runs.txt]

# ============================================================================
# Figures
# ============================================================================

test signoff-figure {a figure printed once in a run's log is read} -body {
    tests::signoff::figure primitives mirror tt ratio_error_small_pct $runs
} -result -0.00706431

test signoff-figure-other-run {each configuration's runs are its own} -body {
    tests::signoff::figure sdd_channel noise tt_ileak_10p enc_e $runs
} -result 35.4815

test signoff-figure-post {a figure of the post script's log is read with the run's own} -body {
    set root [tests::signoff::made_up signoff_runs.txt]
    tests::write_text [file join $root sdd_channel spec noise tt_ileak_10p post.log] "enc_parallel_e = 28.857\n"
    list [tests::signoff::figure sdd_channel noise tt_ileak_10p enc_parallel_e $root] \
        [tests::signoff::figure sdd_channel noise tt_ileak_10p enc_e $root]
} -result {28.857 35.4815}

test signoff-figure-garbled {a figure printed as no number fails and names the run} -body {
    error_code {tests::signoff::figure primitives mirror tt ratio_error_large_pct $runs}
} -result {{TESTS FIGURE garbled} {sign-off run primitives, mirror/tt: figure ratio_error_large_pct: '1.2.3' is not a number}}

test signoff-figure-missing {a figure that the run did not print fails and names it} -body {
    error_code {tests::signoff::figure primitives mirror tt ratio_error_bias_n_pct $runs}
} -result {{TESTS FIGURE missing} {sign-off run primitives, mirror/tt: figure ratio_error_bias_n_pct: not printed}}

test signoff-run-missing {a run that signoff did not make fails and names it} -body {
    lindex [error_code {tests::signoff::figure primitives mirror cold ratio_error_small_pct $runs}] 0
} -result {TESTS SIGNOFF missing}

test signoff-log-missing {a run folder without its log fails} -body {
    set root [tests::signoff::made_up signoff_runs.txt]
    file delete [file join $root primitives spec mirror tt run.log]
    error_code {tests::signoff::log primitives mirror tt $root}
} -match glob -result {{TESTS SIGNOFF missing} {sign-off run primitives: */mirror/tt/run.log is missing}}

# ============================================================================
# Extracted netlists
# ============================================================================

test signoff-netlist {a cell's extracted netlist is read from the run's netlists} -body {
    string trim [tests::signoff::netlist primitives cap_small [tests::signoff::made_up cap_bench_small.txt]]
} -match glob -result {\* cap_small, made up for cap_bench.test*.ends}

test signoff-netlist-missing {a cell without an extracted netlist fails and names it} -body {
    error_code {tests::signoff::netlist primitives cap_large [tests::signoff::made_up cap_bench_small.txt]}
} -match glob -result {{TESTS SIGNOFF missing} {sign-off run primitives has no extracted netlist of cap_large (*)}}

# ============================================================================
# Reports
# ============================================================================

test signoff-report-missing {a configuration with no report fails and names the file} -body {
    error_code {tests::signoff::figure cells mirror tt ratio_error_small_pct $runs}
} -match glob -result {{TESTS SIGNOFF missing} {sign-off report */cells/report.json is missing; make test runs signoff before the suites}}

test signoff-report-garbled {a report cut off in the middle fails} -body {
    lindex [error_code {tests::signoff::report primitives [runs_with_report signoff_report_garbled.json]}] 0
} -result {TESTS SIGNOFF garbled}

test signoff-report-error {a report of a run that ended in SIGNOFF ERROR fails} -body {
    error_code {tests::signoff::report primitives [runs_with_report signoff_report_error.json]}
} -match glob -result {{TESTS SIGNOFF garbled} {*has no verdict of a finished run}}

test signoff-report-no-inputs {a report that lists no inputs fails} -body {
    error_code {tests::signoff::report primitives [runs_with_report signoff_report_no_inputs.json]}
} -match glob -result {{TESTS SIGNOFF garbled} {*lists no inputs}}

test signoff-report-stale {a report whose bench differs from the committed file fails} -body {
    error_code {tests::signoff::report primitives [runs_with_report signoff_report_stale.json]}
} -result {{TESTS SIGNOFF stale} {sign-off run primitives is older than benches/mirror.sp; run make signoff again}}

test signoff-report-built {built files are left out of the comparison of inputs} -body {
    dict get [tests::signoff::report primitives [runs_with_report signoff_report_built_only.json]] verdict
} -result OPEN

# ============================================================================
# Samples
# ============================================================================

test signoff-samples {a figure over its samples, in order} -body {
    set root [tests::signoff::made_up signoff_runs.txt]
    file delete -force [file join $root primitives spec pair tt_sample_4]
    tests::signoff::samples primitives pair tt offset_input_mv 3 $root
} -result {1.0 3.0 2.0}

test signoff-samples-more {more samples than the row's count fail} -body {
    error_code {tests::signoff::samples primitives pair tt offset_input_mv 3 $runs}
} -result {{TESTS SIGNOFF garbled} {sign-off run primitives has more than 3 samples of pair/tt}}

test signoff-samples-fewer {a sample without the figure fails} -body {
    lindex [error_code {tests::signoff::samples primitives pair tt offset_input_mv 4 $runs}] 0
} -result {TESTS FIGURE missing}

test signoff-sigma {the sigma of 1, 3 and 2 over n - 1 is 1} -body {
    tests::signoff::sigma {1.0 3.0 2.0}
} -result 1.0

test signoff-sigma-one {one value has no sigma} -body {
    lindex [error_code {tests::signoff::sigma {2.0}}] 0
} -result {TESTS SIGNOFF garbled}

# ============================================================================
# Made-up runs
# ============================================================================

test signoff-made-up-headless {a case whose text stands before its first run fails} -body {
    tests::signoff::made_up signoff_runs_headless.txt
} -returnCodes error -match glob -result {*'enc_e = 35.4815' stands before the first*}

tests::finish
