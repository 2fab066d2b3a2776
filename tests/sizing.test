# ----------------------------------------------------------------------------
# sizing.test   sizing arithmetic, kit figures and their failures
# ----------------------------------------------------------------------------

source [file join [file dirname [info script]] support common.tcl]
source [file join $tests::root sizing sizing.tcl]

set q 1.602176634e-19

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# ============================================================================
# ENC target
# ============================================================================

test sizing-enc-target {260 eV FWHM at 6 keV with F = 0.115 is 27.2 e-} -body {
    near [sizing::enc_from_fwhm 260 6000 0.115] 27.2 0.05
} -result 1

test sizing-enc-pulser {a 140 eV pulser line has no Fano spread: 140 / 2.355 / 3.62 = 16.4 e-} -body {
    near [sizing::enc_from_fwhm 140 0 0.115] 16.42 0.02
} -result 1

test sizing-enc-below-fano {a FWHM inside the Fano width fails} -body {
    sizing::enc_from_fwhm 100 6000 0.115
} -returnCodes error -match glob -result {*not above the Fano width*}

test sizing-enc-garbled {a FWHM that is not a number fails} -body {
    sizing::enc_from_fwhm 26O 6000 0.115
} -returnCodes error -match glob -result {*fwhm: expected a number*}

# ============================================================================
# Parallel noise
# ============================================================================

test sizing-parallel-10pa {CR-RC at 10 pA and 3.6 us: detector alone is 20.4 e-} -body {
    near [sizing::enc_parallel [expr {2 * $q * 10e-12}] 3.6e-6 1] 20.4 0.1
} -result 1

test sizing-parallel-0pa {no current, no parallel noise} -body {
    sizing::enc_parallel 0.0 3.6e-6 1
} -result 0.0

test sizing-parallel-20pa {20 pA is sqrt(2) times 20.4 e-, 28.8 e-} -body {
    near [sizing::enc_parallel [expr {2 * $q * 20e-12}] 3.6e-6 1] 28.8 0.1
} -result 1

test sizing-parallel-orders {detector and reset at 10 pA: 24.0 e- and 21.6 e- for orders 2 and 3} -body {
    set density [expr {4 * $q * 10e-12}]
    list [near [sizing::enc_parallel $density 3.6e-6 2] 24.0 0.1] \
         [near [sizing::enc_parallel $density 3.6e-6 3] 21.6 0.1]
} -result {1 1}

test sizing-series-hand {CR-RC series: ENC^2 = e^2 / 8 Sv C^2 / tau / q^2} -body {
    set density 1e-17
    set capacitance 600e-15
    set hand [expr {sqrt(exp(2) / 8 * $density * $capacitance ** 2 / 3.6e-6) / $q}]
    near [sizing::enc_series $density $capacitance 3.6e-6 1] $hand [expr {$hand * 1e-3}]
} -result 1

test sizing-flicker-hand {CR-RC 1/f of slope 1: ENC^2 = e^2 / 2 Af C^2 / q^2} -body {
    set coefficient 1e-12
    set capacitance 600e-15
    set hand [expr {sqrt(exp(2) / 2 * $coefficient * $capacitance ** 2) / $q}]
    near [sizing::enc_flicker $coefficient 1.0 $capacitance 3.6e-6 1] $hand [expr {$hand * 1e-3}]
} -result 1

test sizing-order-bad {an order of 0 fails} -body {
    sizing::enc_parallel 1e-30 3.6e-6 0
} -returnCodes error -match glob -result {*order: expected an integer from 1 to 7*}

# ============================================================================
# Picking a worst, limits and tables
# ============================================================================

test sizing-greatest-orders {the greatest is found in both orders} -body {
    list [sizing::extreme {tt 30.2 hot 30.6} greatest] \
         [sizing::extreme {hot 30.6 tt 30.2} greatest]
} -result {hot hot}

test sizing-least-orders {the least is found in both orders} -body {
    list [sizing::extreme {64 9.47 80 9.36} least] \
         [sizing::extreme {80 9.36 64 9.47} least]
} -result {80 80}

test sizing-extreme-empty {nothing to pick from fails} -body {
    sizing::extreme {} greatest
} -returnCodes error -match glob -result {*nothing to pick from*}

test sizing-extreme-garbled {a garbled value fails} -body {
    sizing::extreme {tt 30.2 hot nan?} greatest
} -returnCodes error -match glob -result {*hot: expected a number*}

test sizing-verdict-limit {40.0 e- meets the 40 e- row, 40.01 e- misses it} -body {
    list [sizing::verdict 40.0 40] [sizing::verdict 40.01 40]
} -result {meets misses}

test sizing-spread {1.0 and 1.1 spread by 10 %, in either order} -body {
    list [near [sizing::spread_pct {1.0 1.1}] 10.0 1e-9] [near [sizing::spread_pct {1.1 1.0}] 10.0 1e-9]
} -result {1 1}

test sizing-code-table {16 codes from 1.6 us to 6.6 us, code 9 at 3.6 us, steps near 10 %} -body {
    lassign [sizing::code_table 1.6 3.6 6.6 9 16] table below above
    list [llength $table] [near [lindex $table 0] 1.6 1e-9] [near [lindex $table 9] 3.6 1e-9] \
        [near [lindex $table 15] 6.6 1e-9] [expr {$below > 1.09 && $below < 1.11}] \
        [expr {$above > 1.09 && $above < 1.11}]
} -result {16 1 1 1 1 1}

test sizing-trim-code {a corner 20 % slow trims two codes down, 20 % fast two codes up} -body {
    lassign [sizing::code_table 1.6 3.6 6.6 9 16] table
    list [lindex [sizing::trim_code $table 1.2 3.6] 0] [lindex [sizing::trim_code $table 0.8 3.6] 0]
} -result {7 11}

test sizing-residual-hand {residual = 100 eps dV / V6 e tau_d / tau_f exp(-t / tau_f)} -body {
    set hand [expr {100 * 0.1 * 2 * exp(1) * 3.6e-6 / 180e-6 * exp(-100.0 / 180)}]
    near [sizing::wakeup_residual_pct 0.1 10e-3 5e-3 3.6e-6 180e-6 100e-6] $hand 1e-9
} -result 1

test sizing-trim-nearest-orders {the nearer of two codes is trimmed in both orders} -body {
    list [lindex [sizing::trim_code {3.59e-6 3.62e-6} 1.0 3.6e-6] 0] \
         [lindex [sizing::trim_code {3.62e-6 3.59e-6} 1.0 3.6e-6] 0]
} -result {0 1}

# ============================================================================
# Shaper arithmetic
# ============================================================================

test sizing-resistor-closed-form {R_s part is sqrt(0.924 x 4kT x C_s) / (N q): 9.92 e- for 141.6 fF, N = 32, 85 C} -body {
    set hand [expr {sqrt(exp(2) / 8 * 4 * 1.380649e-23 * 358.15 * 141.6e-15) / (32 * $q)}]
    list [near [sizing::resistor_enc 141.6e-15 32 85] $hand [expr {$hand * 0.01}]] [near $hand 9.92 0.01]
} -result {1 1}

test sizing-resistor-copies {twice the copies halve the part} -body {
    near [expr {[sizing::resistor_enc 150e-15 17 85] / [sizing::resistor_enc 150e-15 34 85]}] 2.0 1e-9
} -result 1

test sizing-least-copies-limit {a C_s that gives exactly 10 e- with 34 copies takes 34, one 0.1 % larger takes 35} -body {
    set one [sizing::resistor_enc 1e-13 1 85]
    set exact [expr {1e-13 * (340.0 / $one) ** 2}]
    list [sizing::least_copies $exact 85 10] [sizing::least_copies [expr {$exact * 1.001}] 85 10]
} -result {34 35}

test sizing-least-copies-bad {a limit of zero fails} -body {
    sizing::least_copies 1e-13 85 0
} -returnCodes error -match glob -result {*limit: expected more than zero*}

test sizing-resistor-garbled {a capacitance that is not a number fails} -body {
    sizing::resistor_enc 1.4e-l3 34 85
} -returnCodes error -match glob -result {*capacitance: expected a number*}

test sizing-integrator-hand {R_in and R_i part is sqrt((1 + G) kT / C_i) C_s e / (G N q): 99.6 fF, 5.98 pF, N = 28, G = 1, 85 C} -body {
    set hand [expr {sqrt(2 * 1.380649e-23 * 358.15 / 5.98e-12) * 99.6e-15 * exp(1) / (28 * $q)}]
    near [sizing::integrator_enc 99.6e-15 5.98e-12 28 85 [expr {exp(-1)}] 1] $hand [expr {$hand * 0.01}]
} -result 1

test sizing-integrator-gain {a gain of 2 lowers the part by sqrt(3 / 4) / sqrt(2)} -body {
    set one [sizing::integrator_enc 99.6e-15 5.98e-12 28 85 [expr {exp(-1)}] 1]
    set two [sizing::integrator_enc 99.6e-15 5.98e-12 28 85 [expr {exp(-1)}] 2]
    near [expr {$two / $one}] [expr {sqrt(3.0 / 4) / sqrt(2)}] 1e-9
} -result 1

test sizing-integrator-bad-gain {a gain of zero fails} -body {
    sizing::integrator_enc 99.6e-15 5.98e-12 28 85 0.37 0
} -returnCodes error -match glob -result {*gain: expected more than zero*}

test sizing-second-white-hand {second amplifier white noise: pi / 2 times its bandwidth plus ((1 + G)^2 - 1) / (4 tau2)} -body {
    set signal [expr {28 * $q / 99.6e-15 / exp(1)}]
    set hand [expr {sqrt(4e-16 * (acos(-1) / 2 * 1e6 + 3 / (4 * 3.6e-6))) / $signal}]
    near [sizing::second_enc 4e-16 0.0 0.88 1e6 3.6e-6 1 99.6e-15 28 [expr {exp(-1)}]] $hand [expr {$hand * 0.01}]
} -result 1

test sizing-second-flicker-hand {second amplifier 1/f of slope 1 against its closed form from 1 Hz} -body {
    set a [expr {2 * acos(-1) * 3.6e-6}]
    set integral [expr {log(1e6) + 3 * (log(1e6) - 0.5 * log(1 + ($a * 1e6) ** 2) + 0.5 * log(1 + $a ** 2))}]
    set hand [expr {sqrt(1e-12 * $integral) / (28 * $q / 99.6e-15 / exp(1))}]
    near [sizing::second_enc 0.0 1e-12 1.0 1e6 3.6e-6 1 99.6e-15 28 [expr {exp(-1)}]] $hand [expr {$hand * 0.01}]
} -result 1

# ============================================================================
# CR-RC peak
# ============================================================================

test sizing-crrc-equal {equal time constants peak at tau with 1/e of the step} -body {
    lassign [sizing::crrc_peak 3.6e-6 3.6e-6] time peak
    list [near $time 3.6e-6 1e-15] [near $peak [expr {exp(-1)}] 1e-12]
} -result {1 1}

test sizing-crrc-unequal {unequal time constants peak where a fine scan of the response peaks, in both orders} -body {
    proc scan_peak {tau1 tau2} {
        set best 0
        set best_t 0
        for {set k 1} {$k < 20000} {incr k} {
            set t [expr {$k * 1e-9}]
            set y [expr {$tau1 / ($tau1 - $tau2) * (exp(-$t / $tau1) - exp(-$t / $tau2))}]
            if {$y > $best} {
                set best $y
                set best_t $t
            }
        }
        return [list $best_t $best]
    }
    set result {}
    foreach {a b} {3.0e-6 4.0e-6 4.0e-6 3.0e-6} {
        lassign [sizing::crrc_peak $a $b] time peak
        lassign [scan_peak $a $b] scan_time scan_peak
        lappend result [near $time $scan_time 2e-9] [near $peak $scan_peak 1e-6]
    }
    set result
} -result {1 1 1 1}

test sizing-crrc-near-equal {time constants 1 % apart peak near their geometric mean, not at a factor 2 off} -body {
    lassign [sizing::crrc_peak 3.582e-6 3.618e-6] time
    near $time [expr {sqrt(3.582e-6 * 3.618e-6)}] 1e-9
} -result 1

test sizing-crrc-zero {a time constant of zero fails} -body {
    sizing::crrc_peak 0 3.6e-6
} -returnCodes error -match glob -result {*expected more than zero*}

# ============================================================================
# Bias reference and wake-up limits
# ============================================================================

test sizing-reference-hand {PTAT over a resistor 1.0848 high at 85 C: 358.15 / 300.15 / 1.0848 = 1.100} -body {
    near [sizing::reference_factor 85 1.0848] [expr {358.15 / 300.15 / 1.0848}] 1e-12
} -result 1

test sizing-reference-garbled {a resistor ratio of zero fails} -body {
    sizing::reference_factor 85 0
} -returnCodes error -match glob -result {*resistor ratio: expected more than zero*}

test sizing-residual-peak {with a peak P the residual scales by (1/e) / P: 0.42 at -40 C gives 0.876 of the 1/e figure} -body {
    set at_e  [sizing::wakeup_residual_pct 0.08 8.6e-3 5.31e-3 4.07e-6 181e-6 80e-6]
    set at_p  [sizing::wakeup_residual_pct 0.08 8.6e-3 5.31e-3 4.07e-6 181e-6 80e-6 0.42]
    near [expr {$at_p / $at_e}] [expr {exp(-1) / 0.42}] 1e-9
} -result 1

test sizing-opening-limit {an opening at the latest meets the 0.5 % split, 1 us later misses it} -body {
    set args {0.08 8.6e-3 5.31e-3 3.6e-6 181e-6}
    set latest [sizing::latest_opening {*}$args 100e-6 0.5]
    set at   [sizing::wakeup_residual_pct {*}$args [expr {100e-6 - $latest}]]
    set late [sizing::wakeup_residual_pct {*}$args [expr {100e-6 - $latest - 1e-6}]]
    list [sizing::verdict $at 0.5000001] [sizing::verdict $late 0.5]
} -result {meets misses}

test sizing-opening-small {a residual already under the split leaves the whole wake-up time} -body {
    sizing::latest_opening 0.01 8.6e-3 5.31e-3 3.6e-6 181e-6 100e-6 0.5
} -result 100e-6

test sizing-spread-limit {a spread of 8 % meets the 8 % allowed, 8.01 % misses it, in either order} -body {
    list [sizing::verdict [sizing::spread_pct {1.0 1.08}] 8.0000001] \
         [sizing::verdict [sizing::spread_pct {1.0801 1.0}] 8.0]
} -result {meets misses}

test sizing-part-limit {a resistor part of 10 e- meets the plan's 10 e-, 10.01 e- misses it} -body {
    list [sizing::verdict 10.0 10] [sizing::verdict 10.01 10]
} -result {meets misses}

test sizing-verdicts-missed {a judged figure just past its limit is written as missed} -body {
    set saved $sizing::chosen
    set sizing::chosen [dict create verdicts [dict create resistor_part {10.01 10} swing {0.6 0.65} out_room {1.9 2.3} string_share {7.8 10} \
        corner_spread {7 8} corner_longest {3.9 4.14} amp_offset {3.9 4} amp_drive {4.7 6} \
        enc {35 40} spread {7.5 8} residual {0.45 0.5} opening {20e-6 40e-6} power {236 350}]]
    set lines [sizing::section_verdicts]
    set sizing::chosen $saved
    list [lsearch -inline $lines "Missed:*"] [llength [lsearch -all $lines "*| misses |*"]]
} -result {{Missed: resistor_part.} 1}

test sizing-verdicts-missing {a judged figure that was never sized fails} -body {
    set saved $sizing::chosen
    set sizing::chosen [dict create verdicts [dict create resistor_part {9.9 10}]]
    set code [catch {sizing::section_verdicts} message]
    set sizing::chosen $saved
    list $code $message
} -result {1 {sizing: limit 'swing' was not judged}}

# ============================================================================
# Deck outputs
# ============================================================================

test sizing-output-garbled {an operating-point figure that is not a number fails} -body {
    sizing::kit::figures [file join $tests::cases sizing_garbled_output.txt]
} -returnCodes error -match glob -result {*'input_gm' is '6.9O0e-04', not a number*}

test sizing-output-cut {an output that stops before the deck's end fails} -body {
    sizing::kit::figures [file join $tests::cases sizing_cut_output.txt]
} -returnCodes error -match glob -result {*did not reach its end*}

test sizing-output-missing {a missing output fails} -body {
    sizing::kit::figures [file join $tests::run no_such_output.txt]
} -returnCodes error -match glob -result {*is missing*}

test sizing-table-garbled {a sweep row with a missing column fails} -body {
    sizing::kit::table [file join $tests::cases sizing_garbled_sweep.txt] 4
} -returnCodes error -match glob -result {*expected 4 columns*}

test sizing-noise-fit {white floor, flicker coefficient and slope are recovered from a made table} -body {
    set file [file join [tests::folder noise_fit] noise.txt]
    set handle [open $file w]
    puts $handle " frequency inoise_spectrum"
    for {set k 0} {$k <= 70} {incr k} {
        set f [expr {10 ** ($k / 10.0)}]
        puts $handle "$f [expr {sqrt(2e-11 / $f ** 0.88 + 4e-16)}]"
    }
    close $handle
    lassign [sizing::finger_noise $file] white coefficient slope
    list [near $white 4e-16 4e-18] [near $coefficient 2e-11 2e-13] [near $slope 0.88 0.01]
} -result {1 1 1}

# ============================================================================
# Kit
# ============================================================================

test sizing-kit-missing-model {a missing kit model file fails and names the file} -body {
    set saved $::env(PDK_ROOT)
    set ::env(PDK_ROOT) [tests::folder nokit]
    set code [catch {sizing::kit::library tt res_typical__cap_typical} message]
    set ::env(PDK_ROOT) $saved
    list $code [string match "*kit model file*continuous/parameters_fet_tt.spice is missing" $message]
} -result {1 1}

test sizing-kit-unknown-process {an unknown process fails} -body {
    sizing::kit::library nokit res_typical__cap_typical
} -returnCodes error -match glob -result {*process: expected tt*}

test sizing-nd-cards-garbled {a resistor model file without the n-diffusion card fails} -body {
    set saved $::env(PDK_ROOT)
    set root [tests::folder garbled_nd_kit]
    set folder [file join $root sky130A libs.tech combined continuous]
    file mkdir $folder
    tests::write_text [file join $folder models_resistors.spice] ".param tc1rsn = 1.4e-3\n.model rndiff r tc1 = garbled\n"
    set ::env(PDK_ROOT) $root
    set code [catch {sizing::kit::nd_cards} message]
    set ::env(PDK_ROOT) $saved
    list $code [string match "*no n-diffusion temperature card*" $message]
} -result {1 1}

test sizing-bias-before-runs {the bias scale without the typical R and C run fails} -body {
    set saved $sizing::figures
    set sizing::figures [dict create]
    set code [catch {sizing::bias_scale 85} message]
    set sizing::figures $saved
    list $code $message
} -result {1 {sizing: the bias scale needs run rc_typical first}}

# A deck whose model file is missing exits non-zero before its end line.
set broken_folder [tests::folder broken_deck]
tests::write_text [file join $broken_folder deck.sp] "broken\n.include no_such_models.spice\n.control\nop\necho \"deck_end = 1\"\n.endc\n.end\n"

test sizing-deck-exit {a deck that exits non-zero fails the sizing} -body {
    sizing::kit::run_decks [list $broken_folder]
} -returnCodes error -match glob -result {*ngspice failed in*broken_deck*}

test sizing-deck-tolerated {a tolerated deck may exit non-zero, but its output must still reach its end} -body {
    set code [catch {sizing::kit::run_decks [list $broken_folder] [list $broken_folder]} message]
    list $code [catch {sizing::kit::figures [file join $broken_folder output.txt]} message] \
        [string match "*did not reach its end*" $message]
} -result {0 1 1}

# ============================================================================
# Runs of make sizing
# ============================================================================

test sizing-read-missing {a folder without the list of runs fails and names it} -body {
    sizing::read_all [tests::folder no_sizing]
} -returnCodes error -match glob -result {*no */runs.txt; make sizing writes it}

test sizing-read-garbled {a list of runs with a line that names no run fails} -body {
    set folder [tests::folder garbled_sizing]
    file copy [file join $tests::cases sizing_runs_garbled.txt] [file join $folder runs.txt]
    sizing::read_all $folder
} -returnCodes error -match glob -result {*'rc typical' is not the name of a run}

test sizing-read-missing-output {a run named in the list without its output fails} -body {
    set folder [tests::folder short_sizing]
    tests::write_text [file join $folder runs.txt] "rc_typical\n"
    sizing::read_all $folder
} -returnCodes error -match glob -result {*output */rc_typical/output.txt is missing}

# The runs that make sizing left in build/sizing, shared by the cases below.
# The suite runs no deck of its own.
set sizing_out [file join $tests::root build sizing]
set sizing_ran [catch {sizing::read_all $sizing_out} sizing_error]

test sizing-runs {every run of make sizing reads back} -body {
    list $sizing_ran $sizing_error
} -result {0 {}}

set report_file [file join $tests::run report.md]
set report_made [catch {sizing::report $sizing_out $report_file} report_error]

test sizing-report {the report is written from the runs and meets every limit it judges} -body {
    set text [tests::read_text $report_file]
    set limits [string range $text [string first "## 10. Limits" $text] end]
    list $report_made [string match "*Every limit is met.*" $limits] [regexp {\| misses \|} $limits]
} -result {0 1 0}

test sizing-nd-hand {res_generic_nd at 85 C over 27 C is its card by hand, 1.0848, within 0.2 %} -body {
    # tc1 1.422e-3 and tc2 6.569e-7 about 30 C, from the kit's model.
    set hand [expr {(1 + 1.422e-3 * 55 + 6.569e-7 * 55 ** 2) / (1 - 1.422e-3 * 3 + 6.569e-7 * 9)}]
    set run [expr {[sizing::get rc_typical nd@85] / [sizing::get rc_typical nd@27]}]
    list [near $run $hand [expr {0.002 * $hand}]] [near $hand 1.0848 0.0005]
} -result {1 1}

test sizing-nd-flat {an n-diffusion that reads flat over temperature fails the card check} -body {
    set passives [dict create 27 [dict create nd 13.7e3] 85 [dict create nd 13.7e3]]
    sizing::nd_ratio $passives 85
} -returnCodes error -match glob -result {*ngspice no longer applies the card*}

test sizing-rc-missing {an R and C run without the junction at the low bias fails} -body {
    set saved $sizing::figures
    set figures [dict get $sizing::figures rc_typical]
    dict unset figures nd_junction_low@27
    dict set sizing::figures rc_cut $figures
    set code [catch {sizing::passives rc_cut res_typical__cap_typical} message]
    set sizing::figures $saved
    list $code $message
} -result {1 {sizing: rc_cut: figure 'nd_junction_low@27' is missing}}

test sizing-chosen-part {the report's R_s part at 85 C is the closed form on its own C_s, N, tau1 and tau2} -body {
    lassign [sizing::setting_taus 85] tau1 tau2 peak
    set c_s  [sizing::setting_first_c 85]
    set n    [sizing::pick copies]
    set hand [expr {sqrt(4 * 1.380649e-23 * 358.15 * $c_s * $tau1 / (4 * ($tau1 + $tau2))) / ($n * $q * $peak)}]
    near [dict get [sizing::pick resistor_part] hot] $hand [expr {0.01 * $hand}]
} -result 1

test sizing-setting-peaking {the 3.6 us code without the CSA's rise peaks within 2 % of the root of tau1 and tau2, and with it within 2 % of 3.6 us} -body {
    set p [dict get [sizing::pick passives_typ] 27]
    set code $sizing::design::setting_code
    set x  [lindex [sizing::pick xhigh_counts] $code]
    set nd [lindex [sizing::pick nd_counts] $code]
    lassign [sizing::code_taus $p $x $nd [sizing::pick first_units] [sizing::pick integrator_units]] tau1 pole delay
    set bare [sizing::code_peaking $p $x $nd [sizing::pick first_units] [sizing::pick integrator_units]]
    set made [sizing::code_peaking $p $x $nd [sizing::pick first_units] [sizing::pick integrator_units] \
        0 [dict get [sizing::pick csa_rise] tt]]
    list [near $bare [expr {sqrt($tau1 * ($pole + $delay))}] [expr {0.02 * $bare}]] [near $made 3.6e-6 0.072e-6]
} -result {1 1}

test sizing-rise-shift {a step rising with 0.3 us moves the CR-RC peak of 3.6 us by about its time constant, not by twice it} -body {
    lassign [sizing::crrc_rise_peak 3.6e-6 3.6e-6 0.3e-6] time peak
    list [expr {$time > 3.6e-6 + 0.2e-6 && $time < 3.6e-6 + 0.4e-6}] [expr {$peak < exp(-1) && $peak > 0.36}]
} -result {1 1}

test sizing-rise-none {no rise gives the CR-RC peak} -body {
    lassign [sizing::crrc_rise_peak 3.6e-6 3.6e-6 0] time peak
    list [near $time 3.6e-6 1e-15] [near $peak [expr {exp(-1)}] 1e-12]
} -result {1 1}

test sizing-unequal-equal {the unequal-tau forms give the CR-RC forms when tau1 equals tau2} -body {
    set density [expr {2 * $q * 10e-12}]
    list [near [sizing::crrc_parallel $density 3.6e-6 3.6e-6] [sizing::enc_parallel $density 3.6e-6 1] 1e-9] \
         [near [sizing::crrc_series 1e-17 600e-15 3.6e-6 3.6e-6] [sizing::enc_series 1e-17 600e-15 3.6e-6 1] 1e-9] \
         [near [sizing::crrc_flicker 1e-12 0.88 600e-15 3.6e-6 3.6e-6] [sizing::enc_flicker 1e-12 0.88 600e-15 3.6e-6 1] 1e-3]
} -result {1 1 1}

test sizing-unequal-orders {tau1 of 3.0 us against 4.0 us, in both orders: parallel noise is tau1^2 / (4 (tau1 + tau2)) over the peak} -body {
    set density [expr {2 * $q * 10e-12}]
    set result {}
    foreach {a b} {3.0e-6 4.0e-6 4.0e-6 3.0e-6} {
        set peak [lindex [sizing::crrc_peak $a $b] 1]
        set hand [expr {sqrt($density * $a ** 2 / (4 * ($a + $b))) / ($q * $peak)}]
        lappend result [near [sizing::crrc_parallel $density $a $b] $hand [expr {1e-9 * $hand}]]
    }
    set result
} -result {1 1}

test sizing-resistor-unequal {at 85 C the R_s part with tau1 0.866 and tau2 1.085 of 3.6 us exceeds the equal-tau form by about 6 %} -body {
    set equal [sizing::resistor_enc 250e-15 45 85]
    set hot   [sizing::resistor_enc 250e-15 45 85 [expr {0.866 * 3.6e-6}] [expr {1.085 * 3.6e-6}]]
    expr {$hot / $equal > 1.04 && $hot / $equal < 1.08}
} -result 1

test sizing-string-share {the string's C_p / 6 lowers tau1 and raises the step alike} -body {
    set p [dict get [sizing::pick passives_typ] 27]
    set with    [sizing::first_capacitance $p 40 5]
    set without [expr {5 * [sizing::unit_c $p $sizing::design::unit_side]}]
    near [expr {$without - $with}] [expr {40 * [dict get $p xhigh_c] / 6}] 1e-20
} -result 1

# The second simulation of the integrator that make sizing runs after its
# report (sizing/decks/ladder.sp): R_in and R_i as the kit's own
# res_generic_nd segments around an ideal amplifier. Its peak lies within
# 1.5 % of the report's. A code table off by a factor of 2 in R_i or C_i
# moves the peak by about 40 %.
proc ladder_agrees {simulated} {
    set p [dict get [sizing::pick passives_typ] 27]
    set code $sizing::design::setting_code
    set x  [lindex [sizing::pick xhigh_counts] $code]
    set nd [lindex [sizing::pick nd_counts] $code]
    set made [sizing::code_peaking $p $x $nd [sizing::pick first_units] [sizing::pick integrator_units]]
    if {[near $simulated $made [expr {0.015 * $made}]]} {
        return agrees
    }
    format "ladder %.3f us, report %.3f us" [expr {$simulated * 1e6}] [expr {$made * 1e6}]
}

set checks_read [catch {sizing::read_checks $sizing_out} checks_error]

test sizing-integrator-ladder {the 3.6 us code's peak in a ladder of the kit's segments is the sizing's within 1.5 %} -body {
    if {$checks_read} {
        error $checks_error
    }
    ladder_agrees [sizing::get ladder top_time]
} -result agrees

test sizing-ladder-planted {a ladder output whose peak is twice the report's fails the comparison} -body {
    set planted [sizing::kit::figures [file join $tests::cases sizing_ladder_planted.txt]]
    ladder_agrees [sizing::kit::figure $planted top_time planted]
} -match glob -result {ladder * us, report * us}

# The plan's figures are the shaper's alone, without the CSA's rise.
proc drift {temp flat} {
    set p [sizing::pick passives_typ]
    set code $sizing::design::setting_code
    set args [list [lindex [sizing::pick xhigh_counts] $code] [lindex [sizing::pick nd_counts] $code] \
        [sizing::pick first_units] [sizing::pick integrator_units] $flat]
    expr {[sizing::code_peaking [dict get $p $temp] {*}$args] / [sizing::code_peaking [dict get $p 27] {*}$args]}
}

test sizing-drift-signoff {signoff sees the 3.6 us code at 0.953 and 1.041 of 27 C, the plan's figures, within 0.5 %} -body {
    list [near [drift -40 1] 0.953 0.005] [near [drift 85 1] 1.041 0.005]
} -result {1 1}

test sizing-drift-true {the 3.6 us code truly moves to about 1.034 and 0.969 of 27 C, the plan's root of the product, within 1 %} -body {
    list [near [drift -40 0] 1.034 0.01] [near [drift 85 0] 0.969 0.01]
} -result {1 1}

# The hand figure reads the design's list by its own pattern, one branch a
# line with its current in the third field.
proc design_branches_sum {} {
    set sum 0.0
    foreach line [split $sizing::design::branches "\n"] {
        if {[regexp {^\s*[a-z_]+\s+[a-z_]+\s+(\S+)\s+#} $line -> current]} {
            set sum [expr {$sum + $current}]
        }
    }
    return $sum
}

test sizing-power-hand {the worst power is the design's branches and the shaper's two stages of 2 x 2.5 uA and 6 uA, times the reference's 1.100 at 85 C, times 3.465 V, within 1 %} -body {
    set current [expr {[design_branches_sum] + 2 * (2 * 2.5e-6 + 6e-6)}]
    set hand [expr {$current * 358.15 / 300.15 / 1.0848 * 3.465 * 1e6}]
    near [sizing::pick worst_power] $hand [expr {0.01 * $hand}]
} -result 1

# ============================================================================
# Power table
# ============================================================================

test sizing-branches-read {the design's lines give each branch its part, current and devices, and skip a comment line} -body {
    sizing::branch_list "
        a  csa_input   10e-6  # ten leaves
        # b  bias      1e-6   # left out
        c  bias        2.5e-6 # a feed, and its string
    "
} -result {{a csa_input 10e-6 {ten leaves}} {c bias 2.5e-6 {a feed, and its string}}}

test sizing-branches-design {the design's own list reads, each current above zero} -body {
    set branches [sizing::branch_list $sizing::design::branches]
    list [expr {[llength $branches] > 0}] [lsort -unique [lmap branch $branches {lindex $branch 1}]]
} -result {1 {bias csa_input csa_output}}

test sizing-branches-garbled {a current that is not a number fails} -body {
    sizing::branch_list "a csa_input 1O.0e-6 # ten leaves"
} -returnCodes error -result {sizing: branch a: expected a number, got '1O.0e-6'}

test sizing-branches-part {a part that the step bench does not sense apart fails} -body {
    sizing::branch_list "a shaper 10e-6 # ten leaves"
} -returnCodes error -match glob -result {*part 'shaper' is none of csa_input, csa_output, bias}

test sizing-branches-zero {a current of zero fails} -body {
    sizing::branch_list "a bias 0 # nothing"
} -returnCodes error -match glob -result {*expected a current above zero, got 0}

test sizing-branches-twice {a name listed twice fails} -body {
    sizing::branch_list "a bias 1e-6 # one\na bias 1e-6 # again"
} -returnCodes error -result {sizing: branch a is listed twice}

test sizing-branches-devices {a line without its devices after # fails} -body {
    sizing::branch_list "a bias 1e-6"
} -returnCodes error -match glob -result {*expected a name, a part, a current and '# devices'}

test sizing-branches-columns {a line with a field too many fails} -body {
    sizing::branch_list "a bias 1e-6 2e-6 # two currents"
} -returnCodes error -match glob -result {*expected a name, a part, a current and '# devices'}

test sizing-branches-empty {a list without a branch fails} -body {
    sizing::branch_list "\n  # only a comment\n"
} -returnCodes error -result {sizing: the design lists no branch}

# Two branches of 10 uA and 2 uA, shares of 5 uA, 3 copies at 10 pA, a rise
# of 1.1 and 3.465 V: (12 + 10) uA x 1.1 x 3.465 V = 83.853 uW, and 4 x 10 pA
# x 3.465 V = 0.0001386 uW of leakage.
test sizing-power-rows {the table's rows, built sum and worst point are those of a made-up list by hand} -body {
    set table [sizing::power_rows {{a csa_input 10e-6 {ten leaves}} {b bias 2e-6 {two leaves}}} \
        5e-6 3 10e-12 1.1 3.3 3.465]
    list [lmap row [dict get $table rows] {lrange $row 0 4}] \
        [near [dict get $table built] 12e-6 1e-15] [near [dict get $table worst] 83.8531386 1e-6]
} -result {{{a csa_input 10.00 33.0 38.1} {b bias 2.00 6.6 7.6} {built {CSA and bias} 12.00 39.6 45.7} {shaper_first {shaper, the sizing's share} 5.00 16.5 19.1} {shaper_second {shaper, the sizing's share} 5.00 16.5 19.1} {{reset and 3 copies} leakage 0.00004 0.00013 0.00014} {total all 22.00 72.6 83.9}} 1 1}

test sizing-branch-sum {a sum over parts counts only their branches} -body {
    set branches {{a csa_input 10e-6 x} {b csa_output 3e-6 y} {c csa_output 3e-6 z} {d bias 1e-6 w}}
    lmap parts {csa_output {csa_input bias} {}} {
        format %.3g [sizing::branch_sum $branches $parts]
    }
} -result {6e-06 1.1e-05 1.7e-05}

test sizing-integrator-count-orders {the segment count nearest R_i C_i is found from either side} -body {
    set p [dict get [sizing::pick passives_typ] 27]
    set c [expr {140 * [sizing::pick unit_c]}]
    set below [expr {37 * [dict get $p nd] * $c}]
    set above [expr {38 * [dict get $p nd] * $c}]
    list [sizing::integrator_count $p $c [expr {$below + 0.1 * ($above - $below)}]] \
         [sizing::integrator_count $p $c [expr {$above - 0.1 * ($above - $below)}]]
} -result {37 38}

test sizing-switch-width {each tap switch holds its on resistance within 1 % of code 0's resistor, and half a step narrower would not} -body {
    lassign [sizing::pick switch_widths] w_s w_i
    set p   [dict get [sizing::pick passives_typ] 27]
    set ron [sizing::pick switch_ron]
    set r_i0 [expr {[lindex [sizing::pick nd_counts] 0] * [dict get $p nd]}]
    list [expr {$ron / $w_i <= 0.01 * $r_i0}] [expr {$ron / ($w_i - 0.5) > 0.01 * $r_i0}] [expr {$w_s >= 1.0}]
} -result {1 1 1}

tests::finish
