# ----------------------------------------------------------------------------
# design.tcl   fixed design choices and conditions of the sizing
# ----------------------------------------------------------------------------
# Each choice below is a design decision, not a figure of the kit. The report
# shows the figures that justify it.

namespace eval sizing::design {

    # ---- Specification conditions ------------------------------------------
    variable detector_f       350e-15
    variable leakages         {0.7e-12 10e-12}
    variable enc_leakage      10e-12
    variable peaking          3.6e-6
    variable power_limit_uw   350.0
    variable enc_limit        40.0
    variable enc_stretch      27.0
    variable six_kev_ev       6000.0
    variable vega_fwhm_ev     260.0
    variable fano             0.115
    variable corners {
        tt   {process tt vdd 3.3   temp 27}
        cold {process ff vdd 3.465 temp -40}
        hot  {process ss vdd 3.135 temp 85}
    }
    variable worst_power {temp 85 vdd 3.465 processes {tt ff ss}}

    # ---- CSA ------------------------------------------------------------------
    variable feedback_f       50e-15
    variable wiring_f         20e-15
    variable input_current    40e-6
    variable input_fingers    64
    variable finger_candidates {8 12 16 24 32 40 48 56 64 80 96 112 128 160 192 224 256}

    # ---- Reset element, pole-zero copy and hold switches -----------------------
    variable reset_w          10
    variable reset_l          20
    variable copy_count       8
    variable switch_w         0.42
    variable dummy_residual   0.2
    variable wakeup_time      100e-6
    variable residual_limit   0.5

    # ---- Branch currents at tt, in A -----------------------------------------
    variable branches {
        csa_input   40e-6
        csa_output  6e-6
        shaper      10e-6
        bias        6e-6
    }
    variable stage_current    5e-6

    # ---- Shaper and PT code ---------------------------------------------------
    variable shortest         1.6e-6
    variable longest          6.6e-6
    variable codes            16
    variable setting_code     9
    variable shaper_f         2e-12
    variable unit_f           50e-15
    variable unit_side        4.84
    variable segment_short    2
    variable segment_long     10
    variable iso_l            100
    variable mim_small        4
    variable mim_large        8
    variable temperatures     {-40 -20 0 27 50 85}
    variable rc_corners {
        typical  res_typical__cap_typical
        high     res_high__cap_high
        low      res_low__cap_low
        r_high   res_high__cap_low
        r_low    res_low__cap_high
    }

    # ---- Mismatch deck -------------------------------------------------------
    variable mismatch_count   200
    variable mismatch_seed    20261222
}
