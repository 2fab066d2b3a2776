# ----------------------------------------------------------------------------
# physics.tcl   noise, timing and mismatch arithmetic of the sizing
# ----------------------------------------------------------------------------

namespace eval sizing {
    variable q          1.602176634e-19
    variable boltzmann  1.380649e-23
    variable zero_c     273.15
    variable pair_ev    3.62
    variable fwhm_sigma 2.354820045
}

proc sizing::fail {message} {
    return -code error -errorcode {SIZING} "sizing: $message"
}

proc sizing::require_number {name value} {
    if {![string is double -strict $value]} {
        fail "$name: expected a number, got '$value'"
    }
    return $value
}

proc sizing::thermal_voltage {celsius} {
    variable q
    variable boltzmann
    variable zero_c
    return [expr {$boltzmann * ($celsius + $zero_c) / $q}]
}

# ============================================================================
# Energy resolution
# ============================================================================

# Electronic ENC in electrons from a line's FWHM in eV. The Fano spread of a
# line at energy_ev is removed first; a pulser line has energy 0.
proc sizing::enc_from_fwhm {fwhm_ev energy_ev fano} {
    variable pair_ev
    variable fwhm_sigma
    foreach {name value} [list fwhm $fwhm_ev energy $energy_ev fano $fano] {
        require_number $name $value
        if {$value < 0} {
            fail "$name: expected zero or more, got $value"
        }
    }
    set fano_fwhm [expr {$fwhm_sigma * sqrt($fano * $energy_ev * $pair_ev)}]
    if {$fano_fwhm >= $fwhm_ev} {
        fail "fwhm: $fwhm_ev eV is not above the Fano width $fano_fwhm eV"
    }
    set electronic [expr {sqrt($fwhm_ev ** 2 - $fano_fwhm ** 2)}]
    return [expr {$electronic / $fwhm_sigma / $pair_ev}]
}

proc sizing::fano_fwhm {energy_ev fano} {
    variable pair_ev
    variable fwhm_sigma
    return [expr {$fwhm_sigma * sqrt($fano * $energy_ev * $pair_ev)}]
}

# ============================================================================
# Shaper weighting
# ============================================================================
# CR-(RC)^n with equal time constants tau = peaking / n. With x = omega tau
# the squared transfer is x^2 / (1 + x^2)^(n+1). Each integral runs on a
# logarithmic grid, which holds the 1/f integrand near x = 0 as well.

proc sizing::shaper_integral {order power} {
    set total 0.0
    set step  0.005
    for {set u -40.0} {$u <= 40.0} {set u [expr {$u + $step}]} {
        set x [expr {exp($u)}]
        set value [expr {$x ** ($power + 1) / (1.0 + $x * $x) ** ($order + 1)}]
        set total [expr {$total + $value * $step}]
    }
    return $total
}

proc sizing::peak_factor {order} {
    set factorial 1
    for {set k 2} {$k <= $order} {incr k} {
        set factorial [expr {$factorial * $k}]
    }
    return [expr {double($order) ** $order * exp(-$order) / $factorial}]
}

proc sizing::check_order {order} {
    if {![string is integer -strict $order] || $order < 1 || $order > 7} {
        fail "order: expected an integer from 1 to 7, got '$order'"
    }
}

# ENC in electrons of a white current noise density (A^2/Hz, one-sided).
proc sizing::enc_parallel {density peaking order} {
    variable q
    check_order $order
    require_number density $density
    if {$density < 0} {
        fail "density: expected zero or more, got $density"
    }
    set tau      [expr {$peaking / $order}]
    set variance [expr {$density * $tau / (2 * acos(-1)) * [shaper_integral $order 0]}]
    return [expr {sqrt($variance) / ($q * [peak_factor $order])}]
}

# ENC of a white voltage noise density (V^2/Hz) across total capacitance.
proc sizing::enc_series {density capacitance peaking order} {
    variable q
    check_order $order
    set tau      [expr {$peaking / $order}]
    set variance [expr {$density * $capacitance ** 2 / (2 * acos(-1) * $tau) \
                        * [shaper_integral $order 2]}]
    return [expr {sqrt($variance) / ($q * [peak_factor $order])}]
}

# ENC of a flicker voltage density coefficient / f^slope (V^2/Hz at 1 Hz).
proc sizing::enc_flicker {coefficient slope capacitance peaking order} {
    variable q
    check_order $order
    set tau      [expr {$peaking / $order}]
    set scale    [expr {(2 * acos(-1) * $tau) ** ($slope - 1)}]
    set variance [expr {$coefficient * $capacitance ** 2 * $scale \
                        * [shaper_integral $order [expr {2 - $slope}]]}]
    return [expr {sqrt($variance) / ($q * [peak_factor $order])}]
}

proc sizing::quadrature {args} {
    set sum 0.0
    foreach value $args {
        set sum [expr {$sum + $value * $value}]
    }
    return [expr {sqrt($sum)}]
}

# ============================================================================
# Picking a worst
# ============================================================================

# The key of the greatest (or least) value of a dict of key and number.
proc sizing::extreme {values sense} {
    if {$sense ni {greatest least}} {
        fail "sense: expected greatest or least, got '$sense'"
    }
    if {[dict size $values] == 0} {
        fail "values: nothing to pick from"
    }
    set best_key   ""
    set best_value ""
    dict for {key value} $values {
        require_number $key $value
        if {$best_key eq ""
            || ($sense eq "greatest" && $value > $best_value)
            || ($sense eq "least" && $value < $best_value)} {
            set best_key   $key
            set best_value $value
        }
    }
    return $best_key
}

# 'meets' when a figure is at most its limit, 'misses' otherwise.
proc sizing::verdict {value limit} {
    require_number value $value
    require_number limit $limit
    if {$value <= $limit} {
        return meets
    }
    return misses
}

# ============================================================================
# Spread and tables
# ============================================================================

# Spread of a set of values in %, as greatest over least less one.
proc sizing::spread_pct {values} {
    set greatest [tcl::mathfunc::max {*}$values]
    set least    [tcl::mathfunc::min {*}$values]
    if {$least <= 0} {
        fail "spread: values must be positive, got $least"
    }
    return [expr {($greatest / $least - 1) * 100}]
}

# Interpolated y at x in a table of {x y} rows sorted by x, on log scales.
proc sizing::interpolate_log {rows x} {
    set previous ""
    foreach row $rows {
        lassign $row row_x row_y
        if {$previous ne ""} {
            lassign $previous last_x last_y
            if {($x - $last_x) * ($x - $row_x) <= 0 && $row_x != $last_x} {
                set fraction [expr {(log($x) - log($last_x)) / (log($row_x) - log($last_x))}]
                return [expr {exp(log($last_y) + $fraction * (log($row_y) - log($last_y)))}]
            }
        }
        set previous $row
    }
    fail "interpolate: $x lies outside the table"
}

# Peaking times of the PT code: nine steps up to the 3.6 us code, six above.
proc sizing::code_table {shortest setting longest setting_code codes} {
    set below [expr {($setting / $shortest) ** (1.0 / $setting_code)}]
    set above [expr {($longest / $setting) ** (1.0 / ($codes - 1 - $setting_code))}]
    set table {}
    for {set code 0} {$code < $codes} {incr code} {
        if {$code <= $setting_code} {
            lappend table [expr {$setting / $below ** ($setting_code - $code)}]
        } else {
            lappend table [expr {$setting * $above ** ($code - $setting_code)}]
        }
    }
    return [list $table $below $above]
}

# The code whose peaking time, scaled by a corner's RC ratio, is nearest the
# target, with the peaking time it gives.
proc sizing::trim_code {table ratio target} {
    set best ""
    set code 0
    foreach peaking $table {
        set error [expr {abs($peaking * $ratio - $target)}]
        if {$best eq "" || $error < $best} {
            set best       $error
            set best_code  $code
        }
        incr code
    }
    return [list $best_code [expr {[lindex $table $best_code] * $ratio}]]
}

# ============================================================================
# CR-RC with unequal time constants
# ============================================================================

# Peaking time and peak of a step through CR (tau1) and RC (tau2), the peak
# in parts of the step. Equal time constants peak at tau with 1/e.
proc sizing::crrc_peak {tau1 tau2} {
    require_number tau1 $tau1
    require_number tau2 $tau2
    if {$tau1 <= 0 || $tau2 <= 0} {
        fail "time constants: expected more than zero, got $tau1 and $tau2"
    }
    if {abs($tau1 - $tau2) <= 1e-9 * $tau1} {
        return [list $tau1 [expr {exp(-1)}]]
    }
    set time [expr {$tau1 * $tau2 * log($tau1 / $tau2) / ($tau1 - $tau2)}]
    set peak [expr {$tau1 / ($tau1 - $tau2) * (exp(-$time / $tau1) - exp(-$time / $tau2))}]
    return [list $time $peak]
}

# Peaking time and peak of a step that rises through one pole (rise) into CR
# (tau1) and RC (tau2). The response is stepped on a fine grid up to four
# times the longest time constant, by count and not by tolerance.
proc sizing::crrc_rise_peak {tau1 tau2 rise} {
    require_number rise $rise
    if {$rise <= 0} {
        return [crrc_peak $tau1 $tau2]
    }
    lassign [crrc_peak $tau1 $tau2] time peak
    set steps 20000
    set span  [expr {4 * max($tau1, $tau2, $rise)}]
    set dt    [expr {$span / $steps}]
    # States: risen step, CR output and RC output, by the exact update of
    # each first-order stage over dt.
    set a [expr {exp(-$dt / $rise)}]
    set b [expr {exp(-$dt / $tau1)}]
    set c [expr {exp(-$dt / $tau2)}]
    set step 0.0
    set cr   0.0
    set rc   0.0
    set best 0.0
    set best_time 0.0
    for {set k 1} {$k <= $steps} {incr k} {
        set next [expr {1 - (1 - $step) * $a}]
        set cr   [expr {$cr * $b + ($next - $step)}]
        set step $next
        set rc   [expr {$rc * $c + $cr * (1 - $c)}]
        if {$rc > $best} {
            set best $rc
            set best_time [expr {$k * $dt}]
        }
    }
    return [list $best_time $best]
}

# ============================================================================
# CR-RC with unequal time constants
# ============================================================================
# For CR (tau1) and RC (tau2) the squared transfer of a white current at the
# charge's node, integrated over frequency, is tau1^2 / (4 (tau1 + tau2))
# against a peak of P per unit charge, and that of a white voltage across a
# capacitance C is C^2 tau1 / (4 tau2 (tau1 + tau2)). Equal time constants
# give the CR-RC factor e^2 / 8.

proc sizing::crrc_parallel {density tau1 tau2} {
    variable q
    require_number density $density
    if {$density < 0} {
        fail "density: expected zero or more, got $density"
    }
    lassign [crrc_peak $tau1 $tau2] time peak
    set variance [expr {$density * $tau1 ** 2 / (4 * ($tau1 + $tau2))}]
    return [expr {sqrt($variance) / ($q * $peak)}]
}

proc sizing::crrc_series {density capacitance tau1 tau2} {
    variable q
    lassign [crrc_peak $tau1 $tau2] time peak
    set variance [expr {$density * $capacitance ** 2 * $tau1 / (4 * $tau2 * ($tau1 + $tau2))}]
    return [expr {sqrt($variance) / ($q * $peak)}]
}

# 1/f voltage noise coefficient / f^slope across a capacitance, on a
# logarithmic grid of frequency from 1e-6 to 1e6 over the geometric mean of
# the time constants.
proc sizing::crrc_flicker {coefficient slope capacitance tau1 tau2} {
    variable q
    lassign [crrc_peak $tau1 $tau2] time peak
    set pi2  [expr {2 * acos(-1)}]
    set mean [expr {sqrt($tau1 * $tau2)}]
    set low  [expr {log(1e-6 / ($pi2 * $mean))}]
    set high [expr {log(1e6 / ($pi2 * $mean))}]
    set steps 4000
    set step [expr {($high - $low) / $steps}]
    set sum 0.0
    for {set k 0} {$k < $steps} {incr k} {
        set f [expr {exp($low + ($k + 0.5) * $step)}]
        set w [expr {$pi2 * $f}]
        set weight [expr {$w ** 2 * $tau1 ** 2 / ((1 + ($w * $tau1) ** 2) * (1 + ($w * $tau2) ** 2))}]
        set sum [expr {$sum + $coefficient / $f ** $slope * $weight * $f * $step}]
    }
    set variance [expr {$sum * $capacitance ** 2}]
    return [expr {sqrt($variance) / ($q * $peak)}]
}

# ============================================================================
# Shaper noise
# ============================================================================

# ENC of the shaper's first resistor. It sits at a virtual ground that takes
# copies times the input charge, so its 4kT / R reaches the input divided by
# copies squared, and its time constant with the feedback capacitor is the
# CR-RC's.
# With tau1 = R_s C_s the part is sqrt(4kT C_s tau1 / (4 (tau1 + tau2))) /
# (N q P), and sqrt(0.924 x 4kT x C_s) / (N q) when tau2 equals tau1. Omitting
# tau2 takes it equal.
proc sizing::resistor_enc {capacitance copies celsius {tau1 1e-6} {tau2 ""}} {
    variable boltzmann
    variable zero_c
    require_number capacitance $capacitance
    require_number copies $copies
    if {$capacitance <= 0 || $copies < 1} {
        fail "resistor: expected a capacitance above zero and one copy or more, got $capacitance and $copies"
    }
    if {$tau2 eq ""} {
        set tau2 $tau1
    }
    set density [expr {4 * $boltzmann * ($celsius + $zero_c) / ($tau1 / $capacitance) / $copies ** 2}]
    return [crrc_parallel $density $tau1 $tau2]
}

# The least copy count whose first-resistor ENC is at most limit.
proc sizing::least_copies {capacitance celsius limit {tau1 1e-6} {tau2 ""}} {
    require_number limit $limit
    if {$limit <= 0} {
        fail "limit: expected more than zero, got $limit"
    }
    set one [resistor_enc $capacitance 1 $celsius $tau1 $tau2]
    set copies [expr {int(ceil($one / $limit - 1e-9))}]
    return [expr {max($copies, 1)}]
}

# ENC of the integrator's two resistors. In an inverting low-pass of gain
# G = R_i / R_in, R_i leaves kT / C_i at OUT and R_in G kT / C_i, against
# the signal G N q / C_s times the CR-RC peak.
proc sizing::integrator_enc {first_capacitor integrator_capacitor copies celsius peak gain} {
    variable q
    variable boltzmann
    variable zero_c
    require_number gain $gain
    if {$gain <= 0} {
        fail "gain: expected more than zero, got $gain"
    }
    set rms [expr {sqrt((1 + $gain) * $boltzmann * ($celsius + $zero_c) / $integrator_capacitor)}]
    return [expr {$rms * $first_capacitor / ($gain * $copies * $q * $peak)}]
}

# ENC of the second stage's amplifier. Its noise gain is 1 + G / (1 + j w
# tau2), so (1 + G)^2 below 1 / (2 pi tau2) and 1 above, up to its
# closed-loop bandwidth. Nothing after it shapes its noise, so the 1/f part
# counts from 1 Hz. The signal at OUT is G N q / C_s times the CR-RC peak.
proc sizing::second_enc {white coefficient slope bandwidth tau gain first_capacitor copies peak} {
    variable q
    require_number slope $slope
    set excess [expr {(1 + $gain) ** 2 - 1}]
    set variance [expr {$white * (acos(-1) / 2 * $bandwidth + $excess / (4 * $tau))}]

    # 1/f part on a logarithmic grid from 1 Hz to the bandwidth.
    set steps 2000
    set span  [expr {log($bandwidth)}]
    set step  [expr {$span / $steps}]
    set flicker 0.0
    for {set k 0} {$k < $steps} {incr k} {
        set f [expr {exp(($k + 0.5) * $step)}]
        set gain_squared [expr {1 + $excess / (1 + (2 * acos(-1) * $f * $tau) ** 2)}]
        set flicker [expr {$flicker + $coefficient * $f ** (1 - $slope) * $gain_squared * $step}]
    }
    set variance [expr {$variance + $flicker}]
    return [expr {sqrt($variance) / ($gain * $copies * $q / $first_capacitor * $peak)}]
}

# ============================================================================
# Bias reference
# ============================================================================

# Current of a reference proportional to absolute temperature over a
# resistor, at celsius relative to 27 C, from the resistor's own ratio.
proc sizing::reference_factor {celsius resistor_ratio} {
    variable zero_c
    require_number resistor_ratio $resistor_ratio
    if {$resistor_ratio <= 0} {
        fail "resistor ratio: expected more than zero, got $resistor_ratio"
    }
    return [expr {($celsius + $zero_c) / (27 + $zero_c) / $resistor_ratio}]
}

# ============================================================================
# Wake-up residual
# ============================================================================

# Output residual in % of the 6 keV peak at time after release, from a
# pole-zero mismatch (fraction) and an excursion at the CSA output, for a
# CR-RC whose CR has time constant shaping and whose peak per unit step is
# peak (1/e when omitted), and a CSA decay time constant decay. The CR
# passes a slow tail as shaping / decay of its height.
proc sizing::wakeup_residual_pct {mismatch excursion signal shaping decay time {peak ""}} {
    if {$peak eq ""} {
        set peak [expr {exp(-1)}]
    }
    return [expr {100.0 * $mismatch * $excursion / $signal / $peak \
                  * $shaping / $decay * exp(-$time / $decay)}]
}

# Latest opening of the output hold after PD falls that keeps the residual at
# time after PD falls within limit. The residual decays from the opening.
proc sizing::latest_opening {mismatch excursion signal shaping decay time limit {peak ""}} {
    set start [wakeup_residual_pct $mismatch $excursion $signal $shaping $decay 0.0 $peak]
    if {$start <= $limit} {
        return $time
    }
    return [expr {$time - $decay * log($start / $limit)}]
}
