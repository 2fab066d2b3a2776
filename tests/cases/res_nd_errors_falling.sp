* ----------------------------------------------------------------------------
* res_nd_errors_falling.sp   ideal n-diffusion strings, greatest error first
* ----------------------------------------------------------------------------
* Stand-ins for the n-diffusion arrays in the res_nd bench, in kOhm. The
* resistance from A to tap k is tk (1 + e) of the string. The errors e, in
* %, are +3, +1, -2 (res_nd_small, 4 kOhm in all) and +2, -1, +0.5
* (res_nd_large). res_nd_large is 32.32 kOhm, 1 % over 8 times res_nd_small.

.subckt res_nd_small A T1 T2 T3 Z B
R1 A  T1 1.03k
R2 T1 T2 0.99k
R3 T2 T3 0.92k
R4 T3 Z  1.06k
.ends res_nd_small

.subckt res_nd_large A T1 T2 T3 Z B
R1 A  T1 8.2416k
R2 T1 T2 7.7568k
R3 T2 T3 8.3628k
R4 T3 Z  7.9588k
.ends res_nd_large
