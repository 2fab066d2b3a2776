ladder: the 3.6 us code's integrator as a ladder of the kit's segments
* ----------------------------------------------------------------------------
* ladder.sp   second opinion on the integrator's peaking time
* ----------------------------------------------------------------------------
* The sizing script fills each placeholder and runs the deck in its own folder
* after the report. R_in and R_i are drawn as the kit's own res_generic_nd
* segments around an ideal amplifier, an element of this check alone. The
* first stage's output is an ideal falling step that decays with tau1, and
* the stage inverts it, so OUT peaks at its greatest.

@LIBRARY@
.options gmin=1e-15

Vground        vg_ref        0             @VIRTUAL_GROUND@
Vstep          step          0             dc 0 pwl(0 0 1n -0.1)
Cfirst         step          first         @TAU1@
Rfirst         first         vg_ref        1
@LADDER@
Cintegrator    out           vg            @C_I@
Eamp           out           vg_ref        vg_ref    vg        1e6

.control
set num_threads=1
tran 2n 20u
meas tran top_time max_at v(out) from=10n
echo "top_time = $&top_time"
echo "deck_end = 1"
.endc
.end
