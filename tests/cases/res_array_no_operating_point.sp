* ----------------------------------------------------------------------------
* res_array_no_operating_point.sp   ideal strings, res_large shorted A to Z
* ----------------------------------------------------------------------------
* Stand-ins for the resistor arrays in the res_array bench, in kOhm, with
* every tap exact. A 0 V source across res_large meets the bench's supply
* in a loop of voltage sources, so ngspice finds no operating point.

.subckt res_small A T1 T2 T3 Z B
R1 A  T1 1k
R2 T1 T2 1k
R3 T2 T3 1k
R4 T3 Z  1k
.ends res_small

.subckt res_large A T1 T2 T3 Z B
R1 A  T1 8k
R2 T1 T2 8k
R3 T2 T3 8k
R4 T3 Z  8k
Vloop A Z 0
.ends res_large

.subckt res_shaper A T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 Z B
R1  A   T1  2k
R2  T1  T2  2k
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
R15 T14 T15 7k
R16 T15 Z   9k
.ends res_shaper
