* ----------------------------------------------------------------------------
* reset_csa_no_operating_point.spice   reset_csa with a loop of two sources
* ----------------------------------------------------------------------------
* reset_bench.test includes it in place of the built reset_csa. Two sources
* of different voltage across S and D2 leave ngspice no operating point.

.subckt reset_csa D1 D2 G S B
Relement S D1 80G
Vfirst   S D2 0
Vsecond  S D2 1
.ends reset_csa
