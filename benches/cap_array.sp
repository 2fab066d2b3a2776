cap_array bench: ratio error of the listed capacitor arrays
* ----------------------------------------------------------------------------
* cap_array.sp   ratio error of the listed capacitor arrays
* ----------------------------------------------------------------------------
* BOTTOM carries 1 V of AC and both top ports are held at 0 V through sense
* sources, as is the substrate port B. Each sense current is then j w C of
* its device to BOTTOM alone, wiring included, and coupling between the top
* plates or to the substrate carries no current. The analysis runs at 100 kHz,
* where the wiring's series resistance leaves the imaginary part unchanged.

* ---- cap_csa: Cf of 1 unit and the pole-zero network of 46 ---------------
Vdrive_csa bottom_csa 0    dc 0 ac 1
Vc1_csa    c1_csa     0    0
Vc2_csa    c2_csa     0    0
xcsa       c1_csa c2_csa bottom_csa 0 cap_csa

* ---- cap_shaper: two capacitors of 40 units ---------------------------------
Vdrive_shaper bottom_shaper 0 dc 0 ac 1
Vc1_shaper    c1_shaper     0 0
Vc2_shaper    c2_shaper     0 0
xshaper       c1_shaper c2_shaper bottom_shaper 0 cap_shaper

* ---- cap_small: 1 and 2 units -------------------------------------------------
Vdrive_small bottom_small 0 dc 0 ac 1
Vc1_small    c1_small     0 0
Vc2_small    c2_small     0 0
xsmall       c1_small c2_small bottom_small 0 cap_small

* ---- cap_large: 4 and 16 units ------------------------------------------------
Vdrive_large bottom_large 0 dc 0 ac 1
Vc1_large    c1_large     0 0
Vc2_large    c2_large     0 0
xlarge       c1_large c2_large bottom_large 0 cap_large

* ---- Measurement ----------------------------------------------------------------
* Each ratio error starts at 1000 %. A device under 1 fF, as an open port
* gives, leaves it there, so a failed measurement prints a figure that
* fails its row.

.control
set num_threads=1
ac lin 1 100k 100k
let omega = 2 * pi * 100k

let c1_csa    = imag(i(Vc1_csa)) / omega
let c2_csa    = imag(i(Vc2_csa)) / omega
let c1_shaper = imag(i(Vc1_shaper)) / omega
let c2_shaper = imag(i(Vc2_shaper)) / omega
let c1_small  = imag(i(Vc1_small)) / omega
let c2_small  = imag(i(Vc2_small)) / omega
let c1_large  = imag(i(Vc1_large)) / omega
let c2_large  = imag(i(Vc2_large)) / omega

let error_csa    = 1000
let error_shaper = 1000
let error_small  = 1000
let error_large  = 1000
if (c1_csa > 1e-15) & (c2_csa > 1e-15)
  let error_csa = (c2_csa / c1_csa / 46 - 1) * 100
end
if (c1_shaper > 1e-15) & (c2_shaper > 1e-15)
  let error_shaper = (c2_shaper / c1_shaper / 1 - 1) * 100
end
if (c1_small > 1e-15) & (c2_small > 1e-15)
  let error_small = (c2_small / c1_small / 2 - 1) * 100
end
if (c1_large > 1e-15) & (c2_large > 1e-15)
  let error_large = (c2_large / c1_large / 4 - 1) * 100
end

let c1_csa_ff = c1_csa * 1e15
let c2_csa_ff = c2_csa * 1e15
let c1_shaper_ff = c1_shaper * 1e15
let c2_shaper_ff = c2_shaper * 1e15
let c1_small_ff = c1_small * 1e15
let c2_small_ff = c2_small * 1e15
let c1_large_ff = c1_large * 1e15
let c2_large_ff = c2_large * 1e15
echo "ratio_error_csa_pct = $&error_csa"
echo "ratio_error_shaper_pct = $&error_shaper"
echo "ratio_error_small_pct = $&error_small"
echo "ratio_error_large_pct = $&error_large"
echo "c1_csa_ff = $&c1_csa_ff"
echo "c2_csa_ff = $&c2_csa_ff"
echo "c1_shaper_ff = $&c1_shaper_ff"
echo "c2_shaper_ff = $&c2_shaper_ff"
echo "c1_small_ff = $&c1_small_ff"
echo "c2_small_ff = $&c2_small_ff"
echo "c1_large_ff = $&c1_large_ff"
echo "c2_large_ff = $&c2_large_ff"
.endc
.end
