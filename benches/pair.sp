pair bench: input offset of the listed pairs
* ----------------------------------------------------------------------------
* pair.sp   input offset of the listed pairs
* ----------------------------------------------------------------------------
* Each pair runs at 0.3125 uA a finger, the input pair's 40 uA over its 128
* fingers. Both drains are held at 0.3 V. The offset is the gate voltage on
* GA that balances the drain currents, from the current difference at equal
* gates and its slope over a 1 mV step on GA.

VDD vdd 0 {vdd}

* ---- Input pair: 64 units a side --------------------------------------------
xinput da_input db_input ga_input gb_input s_input vdd pair_input
Itail_input vdd s_input 40u
Vga_input ga_input 0 1.0
Vgb_input gb_input 0 1.0
Vda_input da_input 0 0.3
Vdb_input db_input 0 0.3

* ---- Small pair: 4 units a side ---------------------------------------------
xsmall da_small db_small ga_small gb_small s_small vdd pair_small
Itail_small vdd s_small 2.5u
Vga_small ga_small 0 1.0
Vgb_small gb_small 0 1.0
Vda_small da_small 0 0.3
Vdb_small db_small 0 0.3

* ---- Large pair: 32 units a side --------------------------------------------
xlarge da_large db_large ga_large gb_large s_large vdd pair_large
Itail_large vdd s_large 20u
Vga_large ga_large 0 1.0
Vgb_large gb_large 0 1.0
Vda_large da_large 0 0.3
Vdb_large db_large 0 0.3

.control
set num_threads=1

* ---- Equal gates ------------------------------------------------------------
op
let balance_input = i(Vda_input) - i(Vdb_input)
let balance_small = i(Vda_small) - i(Vdb_small)
let balance_large = i(Vda_large) - i(Vdb_large)
set balance_input = $&balance_input
set balance_small = $&balance_small
set balance_large = $&balance_large

* ---- GA raised by 1 mV -------------------------------------------------------
* The second operating point is a plot of its own, so the first one's
* differences are carried over as variables.
alter Vga_input dc = 1.001
alter Vga_small dc = 1.001
alter Vga_large dc = 1.001
op
let slope_input = (i(Vda_input) - i(Vdb_input) - $balance_input) / 1m
let slope_small = (i(Vda_small) - i(Vdb_small) - $balance_small) / 1m
let slope_large = (i(Vda_large) - i(Vdb_large) - $balance_large) / 1m

* ---- Offsets ----------------------------------------------------------------
let offset_input = -$balance_input / slope_input * 1000
let offset_small = -$balance_small / slope_small * 1000
let offset_large = -$balance_large / slope_large * 1000
let gm_input = abs(slope_input) * 1e6
let gm_small = abs(slope_small) * 1e6
let gm_large = abs(slope_large) * 1e6
echo "offset_input_mv = $&offset_input"
echo "offset_small_mv = $&offset_small"
echo "offset_large_mv = $&offset_large"
echo "gm_input_us = $&gm_input"
echo "gm_small_us = $&gm_small"
echo "gm_large_us = $&gm_large"
.endc
.end
