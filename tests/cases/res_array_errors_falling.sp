* ----------------------------------------------------------------------------
* res_array_errors_falling.sp   ideal strings, greatest tap error first
* ----------------------------------------------------------------------------
* Stand-ins for the resistor arrays in the res_array bench, in kOhm. The
* resistance from A to tap k is tk (1 + e) of N. The errors e, in %, are
* +3, +1, -2 (res_small), +2, -1, +0.5 (res_large) and +1.5 at T1, -0.5 at
* T15 and 0 between (res_shaper).

.subckt res_small A T1 T2 T3 Z B
R1 A  T1 1.03k
R2 T1 T2 0.99k
R3 T2 T3 0.92k
R4 T3 Z  1.06k
.ends res_small

.subckt res_large A T1 T2 T3 Z B
R1 A  T1 8.16k
R2 T1 T2 7.68k
R3 T2 T3 8.28k
R4 T3 Z  7.88k
.ends res_large

.subckt res_shaper A T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 Z B
R1  A   T1  2.03k
R2  T1  T2  1.97k
R3  T2  T3  2k
R4  T3  T4  2k
R5  T4  T5  3k
R6  T5  T6  3k
R7  T6  T7  3k
R8  T7  T8  4k
R9  T8  T9  4k
R10 T9  T10 4k
R11 T10 T11 5k
R12 T11 T12 6k
R13 T12 T13 6k
R14 T13 T14 8k
R15 T14 T15 6.695k
R16 T15 Z   9.305k
.ends res_shaper
