# ----------------------------------------------------------------------------
# startup_bench.test   start-up post script against made-up logs
# ----------------------------------------------------------------------------

source [file join [file dirname [info script]] support common.tcl]
source [file join [file dirname [info script]] support figures.tcl]
source [file join $tests::root benches startup_figures.tcl]

proc case_text {name} {
    startup::read_file [file join $tests::cases $name]
}

# The post script run on a folder holding a case log as run.log, with a
# case report in place of the sizing report. Returns its exit status and
# its output.
proc post_run {log report} {
    set folder [file join $tests::run post_[incr ::post_count]]
    file mkdir [file join $folder benches] [file join $folder sizing]
    file copy [file join $tests::root benches startup.tcl] [file join $folder benches]
    file copy [file join $tests::root benches startup_figures.tcl] [file join $folder benches]
    file copy [file join $tests::cases $report] [file join $folder sizing report.md]
    file copy [file join $tests::cases $log] [file join $folder run.log]
    set ::env(SIGNOFF_DIR) $folder
    set status [catch {exec [info nameofexecutable] [file join $folder benches startup.tcl] 2>@1} output]
    return [list $status $output]
}
set post_count 0

# ============================================================================
# Logs
# ============================================================================

test startup-printed {a figure printed once is read} -body {
    startup::printed [case_text startup_log_good.txt] supply_forced_ua
} -result 57.2

test startup-printed-twice {a figure printed twice fails} -body {
    startup::printed [case_text startup_log_twice.txt] supply_ramp_ua
} -returnCodes error -match glob -result {*more than once*}

test startup-printed-garbled {a figure printed as no number fails} -body {
    startup::printed [case_text startup_log_garbled.txt] supply_ramp_ua
} -returnCodes error -match glob -result {*not a number*}

test startup-printed-missing {a figure that the log lacks fails} -body {
    startup::printed [case_text startup_log_missing.txt] supply_forced_ua
} -returnCodes error -match glob -result {*no line 'supply_forced_ua = number'*}

test startup-file-missing {a missing log fails} -body {
    startup::read_file [file join $tests::cases startup_log_none.txt]
} -returnCodes error -match glob -result {*is missing}

# ============================================================================
# Power table
# ============================================================================

test startup-active {the active figure adds every row of the CSA's and the bias block's parts in section 8, 52 uA} -body {
    startup::active_ua [case_text startup_report_good.md]
} -result 52.0

test startup-active-missing-row {a table without a row of one part fails} -body {
    startup::active_ua [case_text startup_report_missing_row.md]
} -returnCodes error -match glob -result {*no row of part 'csa_output'*}

test startup-active-garbled {a branch given as no number fails} -body {
    startup::active_ua [case_text startup_report_garbled.md]
} -returnCodes error -match glob -result {*gives 'core' as 'six'*}

# ============================================================================
# Post script
# ============================================================================
# 46.8 uA and 57.2 uA over 52 uA are 0.9 and 1.1, the rows' two limits.

test startup-post-ratios {the post script prints each run's current over the active figure} -body {
    lassign [post_run startup_log_good.txt startup_report_good.md] status output
    list $status [tests::figure $output bias_ramp_ratio] [tests::figure $output bias_forced_ratio]
} -result {0 0.9 1.1}

test startup-post-missing {the post script fails when a run printed no current} -body {
    lindex [post_run startup_log_missing.txt startup_report_good.md] 0
} -result 1

test startup-post-garbled-report {the post script fails on a garbled power table} -body {
    lindex [post_run startup_log_good.txt startup_report_garbled.md] 0
} -result 1

tests::finish
