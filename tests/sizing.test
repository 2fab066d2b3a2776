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

# One run of every deck, shared by the cases below.
set sizing_out [file join $tests::run sizing]
set sizing_ran [catch {
    sizing::write_decks $sizing_out
    sizing::kit::run_decks [lmap run $sizing::runs {file join $sizing_out $run}]
    sizing::read_runs $sizing_out
} sizing_error]

test sizing-runs {every deck of the sizing runs and reads back} -body {
    list $sizing_ran $sizing_error
} -result {0 {}}

test sizing-xhigh-ratio-plan {plain xhigh_po time constant, -40 C over 85 C, is the plan's 1.36 within 3 %} -body {
    set passives [sizing::passives rc_typical res_typical__cap_typical]
    set ratio [expr {[sizing::segment_r [dict get $passives -40] 5] / [sizing::segment_r [dict get $passives 85] 5]}]
    near $ratio 1.36 [expr {0.03 * 1.36}]
} -result 1

test sizing-xhigh-ratio-model {plain xhigh_po ratio matches the kit's cards by hand, 1.358 within 1 %} -body {
    # A 5 um segment: body 2000 x 4.94 / 0.271 = 36.4 kOhm with tc1 -2.47e-3
    # and tc2 2.7e-6, ends 2 x 110 Ohm with tc1 -4.3e-4 and tc2 -1.3e-5,
    # both about 25 C.
    proc scale {tc1 tc2 temp} {
        expr {(1 + $tc1 * ($temp - 25) + $tc2 * ($temp - 25) ** 2) / (1 + $tc1 * 2 + $tc2 * 4)}
    }
    set body 36437.0
    set ends 221.0
    set cold [expr {$body * [scale -2.47e-3 2.7e-6 -40] + $ends * [scale -4.3e-4 -1.3e-5 -40]}]
    set hot  [expr {$body * [scale -2.47e-3 2.7e-6 85] + $ends * [scale -4.3e-4 -1.3e-5 85]}]
    set passives [sizing::passives rc_typical res_typical__cap_typical]
    set ratio [expr {[sizing::segment_r [dict get $passives -40] 5] / [sizing::segment_r [dict get $passives 85] 5]}]
    near $ratio [expr {$cold / $hot}] [expr {0.01 * $cold / $hot}]
} -result 1

test sizing-card-scale {a card of tc1 -2.47e-3 about 25 C scales 85 C to 0.8657 of 27 C} -body {
    near [sizing::card_scale {-2.47e-3 2.7e-6 25} 85] [expr {(1 - 2.47e-3 * 60 + 2.7e-6 * 3600) / (1 - 2.47e-3 * 2 + 2.7e-6 * 4)}] 1e-12
} -result 1

test sizing-sheet-corners {the kit's xhigh_po sheet is 2000, 2300 and 1700 Ohm at nominal, high and low} -body {
    list [sizing::kit::xhigh_sheet res_typical__cap_typical] [sizing::kit::xhigh_sheet res_high__cap_low] \
        [sizing::kit::xhigh_sheet res_low__cap_high]
} -result {2000.0 2300.0 1700.0}

test sizing-cards-garbled {a resistor model file without the xhigh_po cards fails} -body {
    set saved $::env(PDK_ROOT)
    set root [tests::folder garbled_kit]
    set folder [file join $root sky130A libs.tech combined continuous]
    file mkdir $folder
    tests::write_text [file join $folder models_resistors.spice] ".subckt sky130_fd_pr__res_xhigh_po r0 r1 sub\n.model resbody r tc1 = garbled\n.ends\n"
    set ::env(PDK_ROOT) $root
    set code [catch {sizing::kit::xhigh_cards 2000} message]
    set ::env(PDK_ROOT) $saved
    list $code [string match "*no xhigh_po temperature cards*" $message]
} -result {1 1}

test sizing-decay-hand {CSA decay n UT Cf / I at 10 pA: 183 us at -40 C and 281 us at 85 C within 5 %} -body {
    lassign [sizing::reset_decay mos_cold high -40] n cold
    lassign [sizing::reset_decay mos_hot high 85] n hot
    list [near $cold 183e-6 [expr {0.05 * 183e-6}]] [near $hot 281e-6 [expr {0.05 * 281e-6}]]
} -result {1 1}

test sizing-finger-cgg {input finger Cgg at the design current is the review's 2.63 fF within 10 %} -body {
    near [sizing::get mos_tt input_cgg] 2.63e-15 0.263e-15
} -result 1

test sizing-mim-unit {a 50 fF MIM unit from the fitted plate matches the kit's 4 um plate scaled by area and perimeter} -body {
    set passives [sizing::passives rc_typical res_typical__cap_typical]
    set passive [dict get $passives 27]
    set side [sizing::unit_side $passive 50e-15]
    list [expr {[sizing::unit_c $passive $side] >= 50e-15}] \
         [near [sizing::unit_c $passive 4] [sizing::get rc_typical mim_small@27] 1e-18]
} -result {1 1}

tests::finish
