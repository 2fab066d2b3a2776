res_array bench: tap ratio error of the listed resistor arrays
* ----------------------------------------------------------------------------
* res_array.sp   tap ratio error of the listed resistor arrays
* ----------------------------------------------------------------------------
* Each string runs from A at vdd to Z and B at ground, and no current leaves
* its taps. The ratio at tap k is the resistance from A to Tk over the
* resistance from A to Z, read as voltage drops. Its error is that ratio
* over tk / N, less one, in %. res_shaper's T16 is Z, whose ratio is 1 by
* definition, so it is left out.
*
* Each error goes into two vectors, high and low, that start at +1000 and
* -1000 in every place. A tap whose ratio cannot be computed (no operating
* point, a missing node) keeps those values, so the greatest and least
* errors then print as failing figures.

VDD vdd 0 {vdd}

* ---- Small string: 4 segments, taps 1 2 3 ---------------------------------
xsmall vdd t1_small t2_small t3_small 0 0 res_small

* ---- Large string: 32 segments, taps 8 16 24 ------------------------------
xlarge vdd t1_large t2_large t3_large 0 0 res_large

* ---- Shaper string: 70 segments, the PT[3:0] taps --------------------------
xshaper vdd t1_shaper t2_shaper t3_shaper t4_shaper t5_shaper t6_shaper
+ t7_shaper t8_shaper t9_shaper t10_shaper t11_shaper t12_shaper t13_shaper
+ t14_shaper t15_shaper 0 0 res_shaper

.control
set num_threads=1
op

* ---- Small ------------------------------------------------------------------
let high_small = vector(3) * 0 + 1000
let ratio_small_t1 = (v(vdd) - v(t1_small)) / v(vdd)
let ratio_small_t2 = (v(vdd) - v(t2_small)) / v(vdd)
let ratio_small_t3 = (v(vdd) - v(t3_small)) / v(vdd)
let high_small[0] = (ratio_small_t1 * 4 / 1 - 1) * 100
let high_small[1] = (ratio_small_t2 * 4 / 2 - 1) * 100
let high_small[2] = (ratio_small_t3 * 4 / 3 - 1) * 100
let low_small = high_small - 2000 * (high_small >= 1000)
let max_small = vecmax(high_small)
let min_small = vecmin(low_small)

* ---- Large ------------------------------------------------------------------
let high_large = vector(3) * 0 + 1000
let ratio_large_t1 = (v(vdd) - v(t1_large)) / v(vdd)
let ratio_large_t2 = (v(vdd) - v(t2_large)) / v(vdd)
let ratio_large_t3 = (v(vdd) - v(t3_large)) / v(vdd)
let high_large[0] = (ratio_large_t1 * 32 / 8 - 1) * 100
let high_large[1] = (ratio_large_t2 * 32 / 16 - 1) * 100
let high_large[2] = (ratio_large_t3 * 32 / 24 - 1) * 100
let low_large = high_large - 2000 * (high_large >= 1000)
let max_large = vecmax(high_large)
let min_large = vecmin(low_large)

* ---- Shaper -----------------------------------------------------------------
let high_shaper = vector(15) * 0 + 1000
let ratio_shaper_t1  = (v(vdd) - v(t1_shaper))  / v(vdd)
let ratio_shaper_t2  = (v(vdd) - v(t2_shaper))  / v(vdd)
let ratio_shaper_t3  = (v(vdd) - v(t3_shaper))  / v(vdd)
let ratio_shaper_t4  = (v(vdd) - v(t4_shaper))  / v(vdd)
let ratio_shaper_t5  = (v(vdd) - v(t5_shaper))  / v(vdd)
let ratio_shaper_t6  = (v(vdd) - v(t6_shaper))  / v(vdd)
let ratio_shaper_t7  = (v(vdd) - v(t7_shaper))  / v(vdd)
let ratio_shaper_t8  = (v(vdd) - v(t8_shaper))  / v(vdd)
let ratio_shaper_t9  = (v(vdd) - v(t9_shaper))  / v(vdd)
let ratio_shaper_t10 = (v(vdd) - v(t10_shaper)) / v(vdd)
let ratio_shaper_t11 = (v(vdd) - v(t11_shaper)) / v(vdd)
let ratio_shaper_t12 = (v(vdd) - v(t12_shaper)) / v(vdd)
let ratio_shaper_t13 = (v(vdd) - v(t13_shaper)) / v(vdd)
let ratio_shaper_t14 = (v(vdd) - v(t14_shaper)) / v(vdd)
let ratio_shaper_t15 = (v(vdd) - v(t15_shaper)) / v(vdd)
let high_shaper[0]  = (ratio_shaper_t1  * 70 / 2  - 1) * 100
let high_shaper[1]  = (ratio_shaper_t2  * 70 / 4  - 1) * 100
let high_shaper[2]  = (ratio_shaper_t3  * 70 / 6  - 1) * 100
let high_shaper[3]  = (ratio_shaper_t4  * 70 / 8  - 1) * 100
let high_shaper[4]  = (ratio_shaper_t5  * 70 / 11 - 1) * 100
let high_shaper[5]  = (ratio_shaper_t6  * 70 / 14 - 1) * 100
let high_shaper[6]  = (ratio_shaper_t7  * 70 / 17 - 1) * 100
let high_shaper[7]  = (ratio_shaper_t8  * 70 / 21 - 1) * 100
let high_shaper[8]  = (ratio_shaper_t9  * 70 / 25 - 1) * 100
let high_shaper[9]  = (ratio_shaper_t10 * 70 / 29 - 1) * 100
let high_shaper[10] = (ratio_shaper_t11 * 70 / 34 - 1) * 100
let high_shaper[11] = (ratio_shaper_t12 * 70 / 40 - 1) * 100
let high_shaper[12] = (ratio_shaper_t13 * 70 / 46 - 1) * 100
let high_shaper[13] = (ratio_shaper_t14 * 70 / 54 - 1) * 100
let high_shaper[14] = (ratio_shaper_t15 * 70 / 61 - 1) * 100
let low_shaper = high_shaper - 2000 * (high_shaper >= 1000)
let max_shaper = vecmax(high_shaper)
let min_shaper = vecmin(low_shaper)

* The shaper's tap errors weighted by the xhigh_po share of each code's
* resistance, n / (n + 20.27), with the 744 kOhm res_iso_pw over the
* 36.7 kOhm segment of the first sizing, to which res_shaper is built. A
* tap that could not be read keeps its 1000 %.
let share_shaper = vector(15) * 0
let share_shaper[0]  = 0.0898
let share_shaper[1]  = 0.1648
let share_shaper[2]  = 0.2284
let share_shaper[3]  = 0.2830
let share_shaper[4]  = 0.3517
let share_shaper[5]  = 0.4085
let share_shaper[6]  = 0.4561
let share_shaper[7]  = 0.5088
let share_shaper[8]  = 0.5522
let share_shaper[9]  = 0.5886
let share_shaper[10] = 0.6265
let share_shaper[11] = 0.6637
let share_shaper[12] = 0.6941
let share_shaper[13] = 0.7271
let share_shaper[14] = 0.7506
let weighted_shaper = high_shaper * share_shaper + (high_shaper >= 1000) * (1000 - high_shaper * share_shaper)
let weighted_low_shaper = weighted_shaper - 2000 * (weighted_shaper >= 1000)
let code_max_shaper = vecmax(weighted_shaper)
let code_min_shaper = vecmin(weighted_low_shaper)

* ---- Figures ----------------------------------------------------------------
echo "tap_error_max_small_pct = $&max_small"
echo "tap_error_min_small_pct = $&min_small"
echo "tap_error_max_large_pct = $&max_large"
echo "tap_error_min_large_pct = $&min_large"
echo "tap_error_max_shaper_pct = $&max_shaper"
echo "tap_error_min_shaper_pct = $&min_shaper"
echo "code_error_max_shaper_pct = $&code_max_shaper"
echo "code_error_min_shaper_pct = $&code_min_shaper"
echo "ratio_small_t1 = $&ratio_small_t1"
echo "ratio_small_t2 = $&ratio_small_t2"
echo "ratio_small_t3 = $&ratio_small_t3"
echo "ratio_large_t1 = $&ratio_large_t1"
echo "ratio_large_t2 = $&ratio_large_t2"
echo "ratio_large_t3 = $&ratio_large_t3"
echo "ratio_shaper_t1 = $&ratio_shaper_t1"
echo "ratio_shaper_t2 = $&ratio_shaper_t2"
echo "ratio_shaper_t3 = $&ratio_shaper_t3"
echo "ratio_shaper_t4 = $&ratio_shaper_t4"
echo "ratio_shaper_t5 = $&ratio_shaper_t5"
echo "ratio_shaper_t6 = $&ratio_shaper_t6"
echo "ratio_shaper_t7 = $&ratio_shaper_t7"
echo "ratio_shaper_t8 = $&ratio_shaper_t8"
echo "ratio_shaper_t9 = $&ratio_shaper_t9"
echo "ratio_shaper_t10 = $&ratio_shaper_t10"
echo "ratio_shaper_t11 = $&ratio_shaper_t11"
echo "ratio_shaper_t12 = $&ratio_shaper_t12"
echo "ratio_shaper_t13 = $&ratio_shaper_t13"
echo "ratio_shaper_t14 = $&ratio_shaper_t14"
echo "ratio_shaper_t15 = $&ratio_shaper_t15"
.endc
.end
