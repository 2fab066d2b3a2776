* ----------------------------------------------------------------------------
* cap_csa_ideal_c1.spice   cap_csa with an ideal capacitor as Cf
* ----------------------------------------------------------------------------
* cap_bench.test replaces @C1_FF@ with a value in fF on either side of the
* bench's 1 fF floor and includes the copy in place of the built cap_csa.

.subckt cap_csa C1 C2 BOTTOM B
C1 C1 BOTTOM @C1_FF@f
X2 C2 BOTTOM sky130_fd_pr__cap_mim_m3_1 W=4.84 L=4.84
X3 C2 BOTTOM sky130_fd_pr__cap_mim_m3_1 W=4.84 L=4.84
X4 C2 BOTTOM sky130_fd_pr__cap_mim_m3_1 W=4.84 L=4.84
X5 C2 BOTTOM sky130_fd_pr__cap_mim_m3_1 W=4.84 L=4.84
X6 C2 BOTTOM sky130_fd_pr__cap_mim_m3_1 W=4.84 L=4.84
X7 C2 BOTTOM sky130_fd_pr__cap_mim_m3_1 W=4.84 L=4.84
X8 C2 BOTTOM sky130_fd_pr__cap_mim_m3_1 W=4.84 L=4.84
X9 C2 BOTTOM sky130_fd_pr__cap_mim_m3_1 W=4.84 L=4.84
.ends cap_csa
