# ----------------------------------------------------------------------------
# sizing.tcl   sizes the channel from the kit's models
# ----------------------------------------------------------------------------

set sizing_folder [file dirname [file normalize [info script]]]
source [file join $sizing_folder physics.tcl]
source [file join $sizing_folder kit.tcl]
source [file join $sizing_folder design.tcl]

namespace eval sizing {
    variable runs    {}
    variable figures [dict create]
}

# ============================================================================
# Decks
# ============================================================================

proc sizing::corner_current {base temp} {
    variable zero_c
    return [expr {$base * ($temp + $zero_c) / (27 + $zero_c)}]
}

proc sizing::deck_values {} {
    namespace upvar design segment_short short segment_long long iso_l iso \
        mim_small small mim_large large temperatures temperatures
    return [dict create SEGMENT_SHORT $short SEGMENT_LONG $long ISO_L $iso \
        MIM_SMALL $small MIM_LARGE $large TEMPERATURES $temperatures]
}

proc sizing::write_decks {out} {
    variable runs
    namespace upvar design corners corners rc_corners rc_corners \
        input_current input_current input_fingers fingers reset_w reset_w \
        reset_l reset_l switch_w switch_w mismatch_count count \
        mismatch_seed seed
    set runs {}

    # ---- One MOS deck a corner ------------------------------------------------
    dict for {corner setting} $corners {
        dict with setting {}
        set current [corner_current $input_current $temp]
        set values  [deck_values]
        dict set values LIBRARY     [kit::library $process res_typical__cap_typical]
        dict set values TEMP        $temp
        dict set values VDD         $vdd
        dict set values IFINGER     [expr {$current / $fingers}]
        dict set values RESET_W     $reset_w
        dict set values RESET_L     $reset_l
        dict set values SWITCH_W    $switch_w
        dict set values SWEEP_START [expr {$vdd - 0.3}]
        dict set values SWEEP_STOP  [expr {$vdd - 1.8}]
        kit::write_deck mos [file join $out mos_$corner] $values
        lappend runs mos_$corner
    }

    # ---- One R and C deck a corner of the R and C libraries -----------------
    dict for {name library} $rc_corners {
        set values [deck_values]
        dict set values LIBRARY [kit::library tt $library]
        kit::write_deck rc [file join $out rc_$name] $values
        lappend runs rc_$name
    }

    # ---- Mismatch at tt ----------------------------------------------------
    set instances {}
    set prints    {}
    for {set k 0} {$k < $count} {incr k} {
        lappend instances "Vinput_$k drain drain_$k 0"
        lappend instances "Xinput_$k drain_$k gate source source sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5"
        lappend instances "Vreset_$k reset_drain reset_drain_$k 0"
        lappend instances "Xreset_$k reset_drain_$k reset_gate reset_source reset_source sky130_fd_pr__pfet_g5v0d10v5 w=$reset_w l=$reset_l"
        lappend prints "print i(vinput_$k) i(vreset_$k)"
    }
    lappend prints "let input_gm = @m.xinput_0.msky130_fd_pr__pfet_g5v0d10v5\[gm\]"
    lappend prints "let reset_gm = @m.xreset_0.msky130_fd_pr__pfet_g5v0d10v5\[gm\]"
    lappend prints "print input_gm reset_gm"
    set values [dict create LIBRARY [kit::library tt res_typical__cap_typical 1] \
        SEED $seed TEMP 27 VDD 3.3 INPUT_VSG 0.9 RESET_VSG 0.7 COUNT $count \
        INSTANCES [join $instances "\n"] PRINTS [join $prints "\n"]]
    kit::write_deck mismatch [file join $out mismatch_tt] $values
    lappend runs mismatch_tt
}

proc sizing::read_runs {out} {
    variable runs
    variable figures
    foreach run $runs {
        dict set figures $run [kit::figures [file join $out $run output.txt]]
    }
}

proc sizing::get {run name} {
    variable figures
    return [kit::figure [dict get $figures $run] $name $run]
}

# ============================================================================
# Input device
# ============================================================================

# Noise of one finger: white density, flicker coefficient at 1 Hz and slope.
# The flicker tail still lies under the highest points, so the white floor
# and the flicker line are solved in turn until they settle.
proc sizing::finger_noise {file} {
    set rows   [kit::table $file 2]
    lassign [lindex $rows 0] low_f low_density
    lassign [lindex $rows end] high_f high_density
    if {$low_f > 1.0 || $high_f < 1e6} {
        fail "$file: the table must run from 1 Hz or below to 1 MHz or above"
    }
    set total_low  [expr {$low_density ** 2}]
    set total_mid  [expr {[interpolate_log $rows 100.0] ** 2}]
    set total_high [expr {$high_density ** 2}]
    set white $total_high
    for {set step 0} {$step < 50} {incr step} {
        set low [expr {$total_low - $white}]
        set mid [expr {$total_mid - $white}]
        if {$low <= 0 || $mid <= 0} {
            fail "$file: no flicker noise above the white floor"
        }
        set slope [expr {log($low / $mid) / log(100.0 / $low_f)}]
        set coefficient [expr {$low * $low_f ** $slope}]
        set white [expr {$total_high - $coefficient / $high_f ** $slope}]
    }
    return [list $white $coefficient $slope]
}

proc sizing::input_device {out} {
    variable q
    variable boltzmann
    variable zero_c
    namespace upvar design corners corners input_current current \
        input_fingers fingers detector_f detector feedback_f feedback \
        wiring_f wiring peaking peaking enc_leakage leakage \
        finger_candidates candidates
    set result [dict create]
    dict for {corner setting} $corners {
        set run   mos_$corner
        set temp  [dict get $setting temp]
        set kt    [expr {$boltzmann * ($temp + $zero_c)}]
        lassign [finger_noise [file join $out $run noise.txt]] white coefficient slope
        set gm_finger  [get $run input_gm]
        set cgg_finger [get $run input_cgg]
        set id_finger  [get $run input_id]
        set gm    [expr {$fingers * $gm_finger}]
        set cin   [expr {$fingers * $cgg_finger}]
        set total [expr {$detector + $feedback + $wiring + $cin}]
        dict set result $corner [dict create run $run temp $temp \
            id [expr {$fingers * $id_finger}] gm $gm cin $cin total $total \
            gm_over_id [expr {$gm_finger / $id_finger}] \
            cgg_finger $cgg_finger white [expr {$white / $fingers}] \
            gamma [expr {$white * $gm_finger / (4 * $kt)}] \
            coefficient [expr {$coefficient / $fingers}] \
            finger_coefficient $coefficient slope $slope]
    }

    # ---- Finger count sweep at tt -------------------------------------------
    set rows [kit::table [file join $out mos_tt sweep.txt] 4]
    set gm_table  {}
    set cgg_table {}
    foreach row $rows {
        lassign $row gate id gm cgg
        if {$id > 0} {
            lappend gm_table  [list $id $gm]
            lappend cgg_table [list $id $cgg]
        }
    }
    set gm_table  [lsort -real -index 0 $gm_table]
    set cgg_table [lsort -real -index 0 $cgg_table]
    set tt      [dict get $result tt]
    set gamma   [dict get $tt gamma]
    set kt      [expr {$boltzmann * (27 + $zero_c)}]
    set sweep   {}
    foreach count $candidates {
        set id_finger [expr {$current / $count}]
        set gm  [expr {$count * [interpolate_log $gm_table $id_finger]}]
        set cin [expr {$count * [interpolate_log $cgg_table $id_finger]}]
        set total [expr {$detector + $feedback + $wiring + $cin}]
        set white [expr {4 * $kt * $gamma / $gm}]
        set flicker_coefficient [expr {[dict get $tt finger_coefficient] / $count}]
        set series  [enc_series $white $total $peaking 1]
        set flicker [enc_flicker $flicker_coefficient [dict get $tt slope] $total $peaking 1]
        lappend sweep [list $count $cin $gm $series $flicker [quadrature $series $flicker]]
    }
    dict set result sweep $sweep
    foreach {label column} {white 3 flicker 4 both 5} {
        set values [dict create]
        foreach row $sweep {
            dict set values [lindex $row 0] [lindex $row $column]
        }
        dict set result optimum_$label [extreme $values least]
    }
    return $result
}

proc sizing::sweep_total {device count} {
    foreach row [dict get $device sweep] {
        if {[lindex $row 0] == $count} {
            return [lindex $row 5]
        }
    }
    fail "fingers: $count is not among the swept counts"
}

# ============================================================================
# Noise budget
# ============================================================================

proc sizing::noise_budget {device} {
    variable q
    namespace upvar design corners corners peaking peaking enc_leakage leakage
    set budget {}
    foreach order {1 2 3} {
        dict for {corner setting} $corners {
            set figures [dict get $device $corner]
            set total   [dict get $figures total]
            set series  [enc_series [dict get $figures white] $total $peaking $order]
            set flicker [enc_flicker [dict get $figures coefficient] \
                [dict get $figures slope] $total $peaking $order]
            set detector [enc_parallel [expr {2 * $q * $leakage}] $peaking $order]
            set parallel [enc_parallel [expr {4 * $q * $leakage}] $peaking $order]
            lappend budget [dict create order $order corner $corner \
                run [dict get $figures run] series $series flicker $flicker \
                detector $detector parallel $parallel \
                total [quadrature $series $flicker $parallel]]
        }
    }
    return $budget
}

# ============================================================================
# Resistors and capacitors
# ============================================================================

# Per run: xhigh_po segment end and per-um resistance, iso_pw resistance and
# MIM area and perimeter capacitance, each at every temperature.
# The xhigh_po's ends and body are measured at 27 C and carried to each
# temperature by the kit's own cards (kit::xhigh_cards), which ngspice does
# not apply to this resistor.
proc sizing::passives {run library} {
    namespace upvar design temperatures temperatures segment_short short \
        segment_long long mim_small small mim_large large
    set cards [kit::xhigh_cards [kit::xhigh_sheet $library]]
    set r_short [get $run xhigh_short@27]
    set r_long  [get $run xhigh_long@27]
    set per_um  [expr {($r_long - $r_short) / ($long - $short)}]
    set end     [expr {$r_short - $short * $per_um}]
    set result [dict create]
    foreach t $temperatures {
        set c_small [get $run mim_small@$t]
        set c_large [get $run mim_large@$t]
        # C = area w^2 + perimeter 4 w, from the two square plates.
        set perimeter [expr {($c_small * $large ** 2 - $c_large * $small ** 2) \
            / (4.0 * $small * $large ** 2 - 4.0 * $large * $small ** 2)}]
        set area [expr {($c_small - 4 * $perimeter * $small) / $small ** 2}]
        dict set result $t [dict create \
            end    [expr {$end * [card_scale [dict get $cards head] $t]}] \
            per_um [expr {$per_um * [card_scale [dict get $cards body] $t]}] \
            iso [get $run iso@$t] area $area perimeter $perimeter]
    }
    return $result
}

# Resistance at temp over resistance at 27 C, for a card {tc1 tc2 tnom}.
proc sizing::card_scale {card temp} {
    lassign $card tc1 tc2 tnom
    set at   [expr {1 + $tc1 * ($temp - $tnom) + $tc2 * ($temp - $tnom) ** 2}]
    set room [expr {1 + $tc1 * (27 - $tnom) + $tc2 * (27 - $tnom) ** 2}]
    return [expr {$at / $room}]
}

proc sizing::segment_r {passive length} {
    return [expr {[dict get $passive end] + $length * [dict get $passive per_um]}]
}

proc sizing::unit_c {passive side} {
    return [expr {[dict get $passive area] * $side ** 2 + 4 * [dict get $passive perimeter] * $side}]
}

# Side of a square MIM plate of the given capacitance, rounded up to 0.01 um.
proc sizing::unit_side {passive capacitance} {
    set a [dict get $passive area]
    set p [expr {4 * [dict get $passive perimeter]}]
    set side [expr {(-$p + sqrt($p * $p + 4 * $a * $capacitance)) / (2 * $a)}]
    return [expr {ceil($side * 100 - 1e-9) / 100.0}]
}

# Time constant of the compensated resistor, normalised to 27 C and typical
# R and C: a fraction share of xhigh_po and the rest res_iso_pw.
proc sizing::compensated {passives reference share length side} {
    set result [dict create]
    set x0 [segment_r [dict get $reference 27] $length]
    set i0 [dict get $reference 27 iso]
    set c0 [unit_c [dict get $reference 27] $side]
    dict for {t passive} $passives {
        set r [expr {$share * [segment_r $passive $length] / $x0 \
                     + (1 - $share) * [dict get $passive iso] / $i0}]
        dict set result $t [expr {$r * [unit_c $passive $side] / $c0}]
    }
    return $result
}

proc sizing::best_share {passives length side} {
    set low 0.0
    set high 1.0
    for {set step 0} {$step < 60} {incr step} {
        set a [expr {$low + ($high - $low) / 3.0}]
        set b [expr {$high - ($high - $low) / 3.0}]
        set spread_a [spread_pct [dict values [compensated $passives $passives $a $length $side]]]
        set spread_b [spread_pct [dict values [compensated $passives $passives $b $length $side]]]
        if {$spread_a < $spread_b} {
            set high $b
        } else {
            set low $a
        }
    }
    return [expr {($low + $high) / 2}]
}

# ============================================================================
# Report
# ============================================================================

proc sizing::fmt {format value} {
    return [format $format $value]
}

proc sizing::table_lines {header rows} {
    set lines [list "| [join $header { | }] |"]
    lappend lines "|[string repeat {---|} [llength $header]]"
    foreach row $rows {
        lappend lines "| [join $row { | }] |"
    }
    return $lines
}

proc sizing::report {out file} {
    variable q
    variable pair_ev
    variable boltzmann
    variable zero_c
    variable runs
    namespace upvar design fano fano vega_fwhm_ev fwhm six_kev_ev six_kev \
        corners corners input_current input_current input_fingers fingers \
        detector_f detector feedback_f feedback wiring_f wiring peaking peaking \
        enc_limit enc_limit enc_stretch enc_stretch branches branches \
        stage_current stage_current power_limit_uw power_limit worst_power worst_point \
        shortest shortest longest longest codes codes setting_code setting_code \
        shaper_f shaper_f unit_f unit_f rc_corners rc_corners \
        temperatures temperatures reset_w reset_w reset_l reset_l \
        copy_count copy_count switch_w switch_w dummy_residual dummy_residual \
        wakeup_time wakeup_time residual_limit residual_limit leakages leakages \
        mismatch_count mismatch_count

    set lines {}
    lappend lines "<!-- Generated by sizing/sizing.tcl (make sizing). Do not edit. -->"
    lappend lines "" "# Sizing report" ""
    lappend lines "This report is written by sizing/sizing.tcl from ngspice runs of the kit's\
        models under \$PDK_ROOT, each run on one thread in its own folder under\
        $out/. Each table names the run that made its figures. The runs\
        are listed in section 7."

    # ---- 1. ENC target --------------------------------------------------------
    set target   [enc_from_fwhm $fwhm $six_kev $fano]
    set fano_w   [fano_fwhm $six_kev $fano]
    set pulser   [enc_from_fwhm 140 0 $fano]
    lappend lines "" "## 1. ENC target" ""
    lappend lines "The VEGA-1 paper asks for 260 eV FWHM at 6 keV (A low-power CMOS ASIC for\
        X-ray Silicon Drift Detectors low-noise pulse processing, section 2). With\
        $pair_ev eV a pair and a Fano factor of $fano, the Fano width at 6 keV is\
        [fmt %.1f $fano_w] eV FWHM. Removing it in quadrature leaves\
        [fmt %.1f [expr {sqrt($fwhm ** 2 - $fano_w ** 2)}]] eV of electronic width,\
        which is an ENC of [fmt %.1f $target] e- rms. The Fano factor $fano is the\
        value of the specification (sibling-tiles architecture, section 7.2). The\
        reference documents give none, and published values for silicon scatter\
        lower. With F = 0.063 the target would be [fmt %.1f [enc_from_fwhm $fwhm $six_kev 0.063]] e-."
    lappend lines "" "The paper's pulser line of 140 eV FWHM has no Fano spread and gives\
        [fmt %.1f $pulser] e-, against the paper's own 16 e- (section 3)."

    # ---- 2. Input device ------------------------------------------------------
    set device [input_device $out]
    set tt [dict get $device tt]
    lappend lines "" "## 2. Input device" ""
    lappend lines "The input is pfet_g5v0d10v5 with fingers of W = 5 um and L = 0.5 um, at a\
        drain current of [fmt %.0f [expr {$input_current * 1e6}]] uA at tt. The finger\
        figures below come from the operating point and the noise analysis of one\
        finger at the design current density, in runs mos_tt, mos_cold and mos_hot."
    set rows {}
    dict for {corner setting} $corners {
        set d [dict get $device $corner]
        lappend rows [list $corner [dict get $d run] \
            [fmt %.2f [expr {[dict get $d cgg_finger] * 1e15}]] \
            [fmt %.1f [dict get $d gm_over_id]] \
            [fmt %.2f [dict get $d gamma]] \
            [fmt %.2e [dict get $d finger_coefficient]] \
            [fmt %.2f [dict get $d slope]]]
    }
    lappend lines ""
    lappend lines {*}[table_lines {corner run "Cgg a finger (fF)" "gm/ID (1/V)" "white gamma" "flicker at 1 Hz, one finger (V^2/Hz)" "flicker slope"} $rows]
    lappend lines "" "The finger count was swept at a fixed [fmt %.0f [expr {$input_current * 1e6}]] uA\
        with the gate sweep of run mos_tt, for CR-RC at 3.6 us. The total input\
        capacitance is the 350 fF anode, Cf of [fmt %.0f [expr {$feedback * 1e15}]] fF, an\
        estimate of [fmt %.0f [expr {$wiring * 1e15}]] fF of wiring and the gate."
    set rows {}
    foreach row [dict get $device sweep] {
        lassign $row count cin gm series flicker both
        lappend rows [list $count [fmt %.0f [expr {$cin * 1e15}]] [fmt %.0f [expr {$gm * 1e6}]] \
            [fmt %.2f $series] [fmt %.2f $flicker] [fmt %.2f $both]]
    }
    lappend lines ""
    lappend lines {*}[table_lines {fingers "Cgg (fF)" "gm (uS)" "series white (e-)" "1/f (e-)" "both (e-)"} $rows]
    lappend lines "" "The white series noise is least at [dict get $device optimum_white] fingers,\
        the 1/f noise at [dict get $device optimum_flicker] fingers and their sum at\
        [dict get $device optimum_both]. The design takes $fingers fingers\
        (W = [expr {$fingers * 5}] um), [fmt %.2f [expr {[sweep_total $device $fingers] - [sweep_total $device [dict get $device optimum_both]]}]] e-\
        above that least sum for [fmt %.0f [expr {(1 - double($fingers) / [dict get $device optimum_both]) * 100}]] % less gate area, with [fmt %.0f [expr {[dict get $tt cin] * 1e15}]] fF of\
        gate capacitance, a drain current of [fmt %.1f [expr {[dict get $tt id] * 1e6}]] uA\
        and gm = [fmt %.0f [expr {[dict get $tt gm] * 1e6}]] uS at tt (run mos_tt)."

    # ---- 3. Noise budget --------------------------------------------------------
    set budget [noise_budget $device]
    lappend lines "" "## 3. Noise budget" ""
    lappend lines "The ENC parts at 10 pA and 3.6 us are below, for the input device only.\
        The parallel part is the detector's 2qI and the reset element's 2qI. The\
        detector alone gives the column 'detector'. Each shaper order keeps the peaking\
        time at 3.6 us."
    set rows {}
    foreach entry $budget {
        dict with entry {}
        lappend rows [list "CR-(RC)^$order" $corner $run [fmt %.1f $series] [fmt %.1f $flicker] \
            [fmt %.1f $detector] [fmt %.1f $parallel] [fmt %.1f $total]]
    }
    lappend lines ""
    lappend lines {*}[table_lines {shaper corner run "series (e-)" "1/f (e-)" "detector (e-)" "parallel (e-)" "total (e-)"} $rows]
    set verdicts {}
    foreach order {1 2 3} {
        set highest 0
        foreach entry $budget {
            if {[dict get $entry order] == $order} {
                set highest [expr {max($highest, [dict get $entry total])}]
            }
        }
        lappend verdicts $order $highest
    }
    set sentences {}
    foreach {order highest} $verdicts {
        set limits {}
        foreach {limit label} [list $enc_limit "the $enc_limit e- row" $enc_stretch "the $enc_stretch e- stretch row"] {
            lappend limits "[verdict $highest $limit] $label"
        }
        lappend sentences "CR-(RC)^$order has a worst total of [fmt %.1f $highest] e- and [join $limits { and }]."
    }
    lappend lines "" [join $sentences " "]
    set paired 0
    foreach entry $budget {
        if {[dict get $entry order] == 1} {
            dict with entry {}
            set paired [expr {max($paired, [quadrature [expr {sqrt(2) * $series}] \
                [expr {sqrt(2) * $flicker}] $parallel])}]
        }
    }
    lappend lines "" "The figures hold for one input device. Where the CSA is built on a\
        differential input pair, the second device adds its own series and 1/f noise,\
        and the worst CR-RC total becomes [fmt %.1f $paired] e-."
    set a1 [peak_factor 1]
    set a2 [peak_factor 2]
    set a3 [peak_factor 3]
    lappend lines "" "Each further integrator is one more amplifier of\
        [fmt %.0f [expr {$stage_current * 1e6}]] uA, and the peak of the impulse response\
        falls from [fmt %.3f $a1] of the step for CR-RC to [fmt %.3f $a2] and [fmt %.3f $a3],\
        so the chain needs [fmt %.2f [expr {$a1 / $a2}]] and [fmt %.2f [expr {$a1 / $a3}]]\
        times the gain for the same output. Every added stage then carries the\
        60 keV swing that the 1 % nonlinearity row binds. The channel is built as\
        CR-RC, which meets the $enc_limit e- row. The $enc_stretch e- stretch row needs a higher order."

    # ---- 4. Power budget --------------------------------------------------------
    set passives_typ [passives mos_tt res_typical__cap_typical]
    set segment_length 5
    set side $design::unit_side
    set exact_side [unit_side [dict get $passives_typ 27] $unit_f]
    set share [best_share $passives_typ $segment_length $side]
    set comp_typ [compensated $passives_typ $passives_typ $share $segment_length $side]
    set hot_t [dict get $worst_point temp]
    set resistor_scale [expr {1.0 / ([dict get $comp_typ $hot_t] / [unit_c [dict get $passives_typ $hot_t] $side] * [unit_c [dict get $passives_typ 27] $side])}]
    set temp_scale [expr {($hot_t + $zero_c) / (27 + $zero_c)}]
    set scale [expr {$temp_scale * $resistor_scale}]
    set vdd_worst [dict get $worst_point vdd]
    lappend lines "" "## 4. Power budget" ""
    lappend lines "Every branch is mirrored from one reference whose current is proportional\
        to absolute temperature over the compensated resistor of section 5. At\
        $hot_t C its current is [fmt %.3f $scale] times the tt value: [fmt %.3f $temp_scale]\
        from temperature and [fmt %.3f $resistor_scale] from the resistor (run mos_tt). The\
        kit's ff and ss libraries keep resistors typical, so the process corner does not\
        move this current to first order. The table gives each branch at tt and at\
        $hot_t C and $vdd_worst V (design review, F7)."
    set rows {}
    set sum 0.0
    dict for {branch current} $branches {
        set sum [expr {$sum + $current}]
        lappend rows [list $branch [fmt %.1f [expr {$current * 1e6}]] \
            [fmt %.1f [expr {$current * 3.3 * 1e6}]] \
            [fmt %.1f [expr {$current * $scale * $vdd_worst * 1e6}]]]
    }
    lappend rows [list total [fmt %.1f [expr {$sum * 1e6}]] [fmt %.1f [expr {$sum * 3.3 * 1e6}]] \
        [fmt %.1f [expr {$sum * $scale * $vdd_worst * 1e6}]]]
    lappend lines ""
    lappend lines {*}[table_lines {branch "current at tt (uA)" "power at tt (uW)" "power at worst point (uW)"} $rows]
    set worst_power [expr {$sum * $scale * $vdd_worst * 1e6}]
    lappend lines "" "The worst point draws [fmt %.0f $worst_power] uW against the\
        $power_limit uW limit. CR-(RC)^2 and CR-(RC)^3 add\
        [fmt %.0f [expr {$stage_current * $scale * $vdd_worst * 1e6}]] uW a stage there,\
        for [fmt %.0f [expr {($sum + $stage_current) * $scale * $vdd_worst * 1e6}]] uW and\
        [fmt %.0f [expr {($sum + 2 * $stage_current) * $scale * $vdd_worst * 1e6}]] uW."

    # ---- 5. Peaking time --------------------------------------------------------
    set plain_ratio [expr {[segment_r [dict get $passives_typ -40] $segment_length] \
        / [segment_r [dict get $passives_typ 85] $segment_length]}]
    lappend lines "" "## 5. Peaking time" ""
    set cards [kit::xhigh_cards [kit::xhigh_sheet res_typical__cap_typical]]
    lassign [dict get $cards body] body_tc1 body_tc2 body_tnom
    lassign [dict get $cards head] head_tc1 head_tc2
    lappend lines "A plain xhigh_po and MIM time constant changes by a ratio of\
        [fmt %.3f $plain_ratio] from -40 C to 85 C in the kit's model (run mos_tt). The\
        kit's xhigh_po model puts tc1 = [fmt %.3g $body_tc1] (-1.47e-3 less 5e-7 times the\
        sheet resistance) and tc2 = [fmt %.3g $body_tc2] on the body about $body_tnom C, and\
        tc1 = [fmt %.3g $head_tc1] and tc2 = [fmt %.3g $head_tc2] on the contact ends. The MIM\
        model has no temperature term. This agrees with the plan's 1.36\
        (sibling-tiles architecture, section 13, R1), and exceeds the 8 % allowed."
    lappend lines "" "ngspice applies no model card's coefficients to a resistor whose value\
        depends on its voltage, which the xhigh_po body is. The runs here therefore\
        measure the xhigh_po at 27 C and carry it to each temperature with the\
        kit's cards. Every bench that signoff runs sees the xhigh_po flat over\
        temperature, so signoff cannot judge the peaking time's drift, and the\
        res_iso_pw below shows its own drift there uncompensated."
    lappend lines "" "The time constant is therefore compensated by putting res_iso_pw, a\
        p-well resistor in deep n-well with a positive temperature coefficient, in\
        series with the xhigh_po. At 27 C the xhigh_po carries [fmt %.1f [expr {$share * 100}]] %\
        of the resistance, the share that gives the least spread over temperature at\
        typical R and C. The table gives the time constant over temperature relative\
        to 27 C at typical R and C, plain and compensated, at each R and C corner."
    set rows {}
    set plain_spreads {}
    set comp_spreads  {}
    dict for {name library} $rc_corners {
        set run rc_$name
        set passives_c [passives $run $library]
        set comp [compensated $passives_c $passives_typ $share $segment_length $side]
        set plain {}
        dict for {t passive} $passives_c {
            lappend plain [expr {[segment_r $passive $segment_length] * [unit_c $passive $side] \
                / ([segment_r [dict get $passives_typ 27] $segment_length] * [unit_c [dict get $passives_typ 27] $side])}]
        }
        set plain_spread [spread_pct $plain]
        set comp_spread  [spread_pct [dict values $comp]]
        lappend plain_spreads $plain_spread
        lappend comp_spreads $comp_spread
        lappend rows [list $name $run [fmt %.3f [lindex $plain [lsearch $temperatures 27]]] \
            [fmt %.1f $plain_spread] [fmt %.3f [dict get $comp 27]] \
            [fmt %.3f [dict get $comp -40]] [fmt %.3f [dict get $comp 85]] [fmt %.1f $comp_spread]]
        dict set rc_ratio $name [dict get $comp 27]
        dict set rc_passives $name $passives_c
    }
    lappend lines ""
    lappend lines {*}[table_lines {"R and C corner" run "plain at 27 C" "plain spread (%)" "compensated at 27 C" "at -40 C" "at 85 C" "compensated spread (%)"} $rows]
    lappend lines "" "Spread is the greatest over the least value less one, over\
        [join $temperatures {, }] C. The compensated spread is at most\
        [fmt %.1f [tcl::mathfunc::max {*}$comp_spreads]] % against 8 %. The R and C corners\
        move the product from [fmt %.3f [tcl::mathfunc::min {*}[dict values $rc_ratio]]] to\
        [fmt %.3f [tcl::mathfunc::max {*}[dict values $rc_ratio]]] of typical, which the PT\
        code trims."

    # ---- PT code table ---------------------------------------------------------
    lassign [code_table $shortest $peaking $longest $setting_code $codes] table below above
    set c_typ   [unit_c [dict get $passives_typ 27] $side]
    set units   [expr {round($shaper_f / $c_typ)}]
    set c_total [expr {$units * $c_typ}]
    set r_setting [expr {$peaking / $c_total}]
    set r_segment [segment_r [dict get $passives_typ 27] $segment_length]
    # The iso_pw takes the remainder at the setting code, so that code is exact.
    set setting_count [expr {round($share * $r_setting / $r_segment)}]
    set r_iso     [expr {$r_setting - $setting_count * $r_segment}]
    set iso_unit  [dict get $passives_typ 27 iso]
    set segments  {}
    set worst_step 0
    set code_rows {}
    for {set code 0} {$code < $codes} {incr code} {
        set wanted [lindex $table $code]
        set count  [expr {round(($wanted / $c_total - $r_iso) / $r_segment)}]
        lappend segments $count
        set made [expr {($r_iso + $count * $r_segment) * $c_total}]
        set error [expr {($made / $wanted - 1) * 100}]
        set worst_step [expr {max($worst_step, abs($error))}]
        lappend code_rows [list $code [format %04b $code] [fmt %.2f [expr {$wanted * 1e6}]] \
            $count [fmt %.3f [expr {$made * 1e6}]] [fmt %+.2f $error]]
    }
    lappend lines "" "The shaper's time constant is a res_iso_pw of\
        [fmt %.0f [expr {$r_iso / 1e3}]] kOhm in series with a string of xhigh_po\
        segments (W = 0.35 um, L = $segment_length um,\
        [fmt %.1f [expr {$r_segment / 1e3}]] kOhm each) tapped by PT\[3:0\], on\
        $units MIM units of [fmt %.1f [expr {$c_typ * 1e15}]] fF\
        ([fmt %.2f $side] um square plates, [fmt %.2f [expr {$c_total * 1e12}]] pF),\
        the leaf cap_unit, against [fmt %.2f $exact_side] um for exactly\
        [fmt %.0f [expr {$unit_f * 1e15}]] fF.\
        The iso_pw is [fmt %.0f [expr {$r_iso / $iso_unit * 100}]] um of a W = 2.65 um\
        resistor at [fmt %.0f [expr {$iso_unit / 1e3}]] kOhm a 100 um. The codes step by\
        [fmt %.1f [expr {($below - 1) * 100}]] % up to code $setting_code, the 3.6 us setting,\
        and by [fmt %.1f [expr {($above - 1) * 100}]] % above it. The table gives each code\
        at typical R and C, 27 C (run mos_tt)."
    lappend lines ""
    lappend lines {*}[table_lines {code "PT[3:0]" "target (us)" "xhigh_po segments" "made (us)" "error (%)"} $code_rows]

    set rows {}
    set trim_spreads [dict create]
    dict for {name library} $rc_corners {
        set passives_c [dict get $rc_passives $name]
        set peaks {}
        foreach count $segments {
            set p [dict get $passives_c 27]
            set r [expr {$r_iso * [dict get $p iso] / $iso_unit + $count * [segment_r $p $segment_length]}]
            lappend peaks [expr {$r * $units * [unit_c $p $side]}]
        }
        lassign [trim_code $peaks 1.0 $peaking] trim made
        set over {}
        foreach t $temperatures {
            set p [dict get $passives_c $t]
            set r [expr {$r_iso * [dict get $p iso] / $iso_unit \
                + [lindex $segments $trim] * [segment_r $p $segment_length]}]
            lappend over [expr {$r * $units * [unit_c $p $side]}]
        }
        lappend rows [list $name rc_$name [fmt %.2f [expr {[lindex $peaks $setting_code] * 1e6}]] \
            $trim [format %04b $trim] [fmt %.2f [expr {$made * 1e6}]] \
            [fmt %.2f [expr {[tcl::mathfunc::min {*}$over] * 1e6}]] \
            [fmt %.2f [expr {[tcl::mathfunc::max {*}$over] * 1e6}]] [fmt %.1f [spread_pct $over]]]
        dict set trim_spreads $name [spread_pct $over]
    }
    lappend lines "" "At each R and C corner the code below restores 3.6 us at 27 C. The last\
        columns give that code's peaking time over temperature, since the iso_pw share\
        differs from code to code."
    lappend lines ""
    lappend lines {*}[table_lines [list "R and C corner" run "code $setting_code (us)" "trim code" "PT\[3:0\]" "trimmed (us)" "least over T (us)" "greatest over T (us)" "spread (%)"] $rows]
    set widest [extreme $trim_spreads greatest]
    lappend lines "" "A trim code far from code $setting_code changes the iso_pw share, and the\
        compensation with it. The widest spread is\
        [fmt %.1f [dict get $trim_spreads $widest]] % at the $widest corner, which\
        [verdict [dict get $trim_spreads $widest] 8.0] the 8 % allowed. The shaper must\
        therefore keep the share at every code, with res_iso_pw in the tapped string in\
        proportion to the xhigh_po or with the code selecting capacitance. That choice\
        is left to the shaper."

    # ---- 6. Wake-up -------------------------------------------------------------
    set sigma_input [mismatch_sigma input]
    set sigma_reset [mismatch_sigma reset]
    set avt_input [expr {sqrt(2) * $sigma_input * sqrt(5 * 0.5) * 1e3}]
    set avt_reset [expr {sqrt(2) * $sigma_reset * sqrt($reset_w * $reset_l) * 1e3}]
    set q6   [expr {$six_kev / $pair_ev * $q}]
    set v6   [expr {$q6 / $feedback}]
    lappend lines "" "## 6. Wake-up" ""
    lappend lines "Cf is one MIM unit of [fmt %.0f [expr {$feedback * 1e15}]] fF, so 6 keV\
        ([fmt %.3f [expr {$q6 * 1e15}]] fC) steps the CSA output by\
        [fmt %.2f [expr {$v6 * 1e3}]] mV. The reset element is a pfet_g5v0d10v5 of\
        W = $reset_w um and L = $reset_l um ([expr {$reset_w * $reset_l}] um2 of gate) with its\
        source at the CSA output, its drain at the input and a fixed gate, so that its\
        incremental resistance is n UT / I. The pole-zero copy is $copy_count such devices\
        ([expr {$copy_count * $reset_w * $reset_l}] um2) on the same gate, across\
        $copy_count MIM units. The decay time constant Cf / (gm + gds) at each corner and\
        leakage is below."
    set rows {}
    set residual_rows {}
    set worst_residual 0
    set ut_rows {}
    dict for {corner setting} $corners {
        set run  mos_$corner
        set temp [dict get $setting temp]
        set ut   [thermal_voltage $temp]
        foreach {label leak} {low 0.7 high 10} {
            lassign [reset_decay $run $label $temp] n tau
            # Replica and copy mismatch, 3 sigma each, and the hold pedestal.
            set pedestal [expr {$dummy_residual * [get $run switch_small_fc] * 1e-15 / 2 / $feedback}]
            set replica  [expr {3 * sqrt(2) * $sigma_reset}]
            set offset   [expr {$replica + $pedestal}]
            set excursion [expr {$offset + $replica + $pedestal}]
            set copy     [expr {3 * $sigma_reset * sqrt(1 + 1.0 / $copy_count) / ($n * $ut)}]
            set residual [wakeup_residual_pct $copy $excursion $v6 $peaking $tau $wakeup_time]
            set worst_residual [expr {max($worst_residual, $residual)}]
            lappend rows [list $corner $run "$leak pA" [fmt %.2f $n] [fmt %.0f [expr {$tau * 1e6}]] \
                [fmt %.3f [get $run reset_${label}_vs]]]
            lappend residual_rows [list $corner "$leak pA" [fmt %.2f [expr {$offset * 1e3}]] \
                [fmt %.2f [expr {$excursion * 1e3}]] [fmt %.2f [expr {$copy * 100}]] [fmt %.3f $residual]]
        }
    }
    lappend lines ""
    lappend lines {*}[table_lines {corner run leakage n "tau (us)" "output level at gate 1.2 V (V)"} $rows]
    lappend lines "" "The kit's mismatch was drawn for $mismatch_count instances of each device in\
        one operating point at tt with a fixed seed (run mismatch_tt). The input finger\
        gives a threshold sigma of [fmt %.2f [expr {$sigma_input * 1e3}]] mV, an Avt of\
        [fmt %.1f $avt_input] mV um for a pair. The reset element gives\
        [fmt %.2f [expr {$sigma_reset * 1e3}]] mV, an Avt of [fmt %.1f $avt_reset] mV um.\
        Each sigma is the drain current's sigma over gm, so it also carries the\
        current factor's mismatch, and it stands above the design review's figure of\
        about 12 mV um (sibling-tiles design review, section 3). The residual below\
        uses the reset element's own sigma."
    lappend lines "" "In power-down the CSA input and output are held, the output at the level\
        of a replica of the reset element plus an offset toward the fast side. The\
        offset is the replica's 3 sigma mismatch plus the hold pedestal, so the first\
        excursion turns the reset element on at every corner and leakage. On release\
        the bias starts first, the input hold opens once the bias has settled, and the\
        output hold opens last, so the amplifier holds its output while the input\
        switch's charge lands. The hold switches are W = $switch_w um, L = 0.5 um pfets\
        with half-size dummies, and the pedestal takes [fmt %.0f [expr {$dummy_residual * 100}]] %\
        of each switch's half charge as left after the dummy, a design allowance."
    set rows {}
    dict for {corner setting} $corners {
        set run mos_$corner
        lappend rows [list $corner $run [fmt %.2f [get $run switch_wide_fc]] \
            [fmt %.2f [get $run switch_small_fc]] \
            [fmt %.1f [expr {[get $run switch_small_fc] / 2 / ($q6 * 1e15)}]] \
            [fmt %.3f [expr {$dummy_residual * [get $run switch_small_fc] / 2}]]]
    }
    lappend lines "" "The channel charge that a hold switch releases when it opens at 1.6 V is\
        below, against the 6 keV charge of [fmt %.3f [expr {$q6 * 1e15}]] fC."
    lappend lines ""
    lappend lines {*}[table_lines [list corner run "W = 1 um (fC)" "W = $switch_w um (fC)" "half of it in 6 keV charges" "after dummy (fC)"] $rows]
    lappend lines "" "The residual at [fmt %.0f [expr {$wakeup_time * 1e6}]] us after release\
        follows from the copy's 3 sigma mismatch, the worst excursion and the CSA decay.\
        The channel rule allows [fmt %.1f $residual_limit] % of the 6 keV peak (Rules\
        added to the channel's plan, section 2)."
    lappend lines ""
    lappend lines {*}[table_lines {corner leakage "hold offset (mV)" "worst excursion (mV)" "copy mismatch, 3 sigma (%)" "residual (% of 6 keV)"} $residual_rows]
    lappend lines "" "The worst residual is [fmt %.3f $worst_residual] %, which\
        [verdict $worst_residual $residual_limit] the\
        [fmt %.1f $residual_limit] % split."

    # ---- 7. Runs ----------------------------------------------------------------
    lappend lines "" "## 7. Runs" ""
    lappend lines "Each run is one ngspice deck from sizing/decks, filled by sizing/sizing.tcl\
        and run on one thread in its own folder."
    set rows {}
    foreach run $runs {
        lappend rows [list $run [lindex [split $run _] 0].sp]
    }
    lappend lines ""
    lappend lines {*}[table_lines {run deck} $rows]

    set handle [open $file.tmp w]
    puts $handle [join $lines "\n"]
    close $handle
    file rename -force $file.tmp $file
}

# Slope factor and CSA decay time constant of the reset element.
proc sizing::reset_decay {run label temp} {
    set g  [expr {[get $run reset_${label}_gm] + [get $run reset_${label}_gds]}]
    set id [get $run reset_${label}_id]
    set n  [expr {$id / ($g * [thermal_voltage $temp])}]
    return [list $n [expr {$design::feedback_f / $g}]]
}

# Threshold sigma of a device from the mismatch run, in V.
proc sizing::mismatch_sigma {device} {
    variable figures
    set all [dict get $figures mismatch_tt]
    set currents {}
    dict for {name value} $all {
        if {[regexp "^i\\(v${device}_\[0-9\]+\\)\$" $name]} {
            lappend currents [expr {abs($value)}]
        }
    }
    set count [llength $currents]
    if {$count < 30} {
        fail "mismatch_tt: only $count samples of $device"
    }
    set mean [expr {[tcl::mathop::+ {*}$currents] / $count}]
    set sum 0.0
    foreach value $currents {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    set sigma [expr {sqrt($sum / ($count - 1))}]
    return [expr {$sigma / [get mismatch_tt ${device}_gm]}]
}

# ============================================================================
# Main
# ============================================================================

proc sizing::main {arguments} {
    set out    build/sizing
    set report sizing/report.md
    foreach {option value} $arguments {
        switch -- $option {
            --out    { set out $value }
            --report { set report $value }
            default  { fail "unknown option '$option'; expected --out or --report" }
        }
    }
    file delete -force $out
    file mkdir $out
    write_decks $out
    kit::run_decks [lmap run $sizing::runs {file join $out $run}]
    read_runs $out
    report $out $report
    puts "sizing: wrote $report"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {sizing::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
