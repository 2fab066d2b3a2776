* ----------------------------------------------------------------------------
* res_array_errors_rising.sp   ideal strings, least tap error first
* ----------------------------------------------------------------------------
* Stand-ins for the resistor arrays in the res_array bench, in kOhm. The
* resistance from A to tap k is tk (1 + e) of N. The errors e, in %, are
* -2, +1, +3 (res_small), -1, +0.5, +2 (res_large) and -0.5 at T1, +1.5 at
* T15 and 0 between (res_shaper).

.subckt res_small A T1 T2 T3 Z B
R1 A  T1 0.98k
R2 T1 T2 1.04k
R3 T2 T3 1.07k
R4 T3 Z  0.91k
.ends res_small

.subckt res_large A T1 T2 T3 Z B
R1 A  T1 7.92k
R2 T1 T2 8.16k
R3 T2 T3 8.40k
R4 T3 Z  7.52k
.ends res_large

.subckt res_shaper A T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 Z B
R1  A   T1  1.99k
R2  T1  T2  2.01k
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
R15 T14 T15 7.915k
R16 T15 Z   8.085k
.ends res_shaper
