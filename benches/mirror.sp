mirror bench: ratio error of the listed mirrors
* ----------------------------------------------------------------------------
* mirror.sp   ratio error of the listed mirrors
* ----------------------------------------------------------------------------
* Each input finger carries 5 uA. The output drain is held at the diode's
* own voltage, so the figure is the primitive's ratio error alone (layout,
* wiring and mismatch) with no output-conductance term.

VDD vdd 0 {vdd}

* ---- Small mirror: 1 input finger, 4 output fingers -------------------------
xsmall in_small out_small in_small vdd vdd mirror_p14_small
Iin_small in_small 0 5u
Vsense_small out_small hold_small 0
Ehold_small hold_small 0 in_small 0 1

* ---- Large mirror: 4 input fingers, 16 output fingers ----------------------
xlarge in_large out_large in_large vdd vdd mirror_p14_large
Iin_large in_large 0 20u
Vsense_large out_large hold_large 0
Ehold_large hold_large 0 in_large 0 1

* ---- nfet 1:1 mirrors, 1 and 4 fingers a side -----------------------------
xnsmall in_nsmall out_nsmall in_nsmall 0 0 mirror_n11_small
Iin_nsmall vdd in_nsmall 5u
Vsense_nsmall hold_nsmall out_nsmall 0
Ehold_nsmall hold_nsmall 0 in_nsmall 0 1

xnlarge in_nlarge out_nlarge in_nlarge 0 0 mirror_n11_large
Iin_nlarge vdd in_nlarge 20u
Vsense_nlarge hold_nlarge out_nlarge 0
Ehold_nlarge hold_nlarge 0 in_nlarge 0 1

.control
set num_threads=1
op
let error_small = (i(Vsense_small) / (4 * 5u) - 1) * 100
let error_large = (i(Vsense_large) / (4 * 20u) - 1) * 100
let error_nsmall = (i(Vsense_nsmall) / 5u - 1) * 100
let error_nlarge = (i(Vsense_nlarge) / 20u - 1) * 100
let gate_small = v(vdd) - v(in_small)
let gate_large = v(vdd) - v(in_large)
echo "ratio_error_small_pct = $&error_small"
echo "ratio_error_large_pct = $&error_large"
echo "ratio_error_n11_small_pct = $&error_nsmall"
echo "ratio_error_n11_large_pct = $&error_nlarge"
echo "vsg_small_v = $&gate_small"
echo "vsg_large_v = $&gate_large"
.endc
.end
