* ----------------------------------------------------------------------------
* cap_csa_open_c1.spice   cap_csa with the top plate of Cf left open
* ----------------------------------------------------------------------------
* cap_bench.test includes it in place of the built cap_csa. C1 reaches no
* plate, so the bench measures no capacitance on it.

.subckt cap_csa C1 C2 BOTTOM B
X1 open BOTTOM sky130_fd_pr__cap_mim_m3_1 W=4.84 L=4.84
X2 C2   BOTTOM sky130_fd_pr__cap_mim_m3_1 W=4.84 L=4.84
X3 C2   BOTTOM sky130_fd_pr__cap_mim_m3_1 W=4.84 L=4.84
X4 C2   BOTTOM sky130_fd_pr__cap_mim_m3_1 W=4.84 L=4.84
X5 C2   BOTTOM sky130_fd_pr__cap_mim_m3_1 W=4.84 L=4.84
X6 C2   BOTTOM sky130_fd_pr__cap_mim_m3_1 W=4.84 L=4.84
X7 C2   BOTTOM sky130_fd_pr__cap_mim_m3_1 W=4.84 L=4.84
X8 C2   BOTTOM sky130_fd_pr__cap_mim_m3_1 W=4.84 L=4.84
X9 C2   BOTTOM sky130_fd_pr__cap_mim_m3_1 W=4.84 L=4.84
X10 C2   BOTTOM sky130_fd_pr__cap_mim_m3_1 W=4.84 L=4.84
X11 C2   BOTTOM sky130_fd_pr__cap_mim_m3_1 W=4.84 L=4.84
X12 C2   BOTTOM sky130_fd_pr__cap_mim_m3_1 W=4.84 L=4.84
X13 C2   BOTTOM sky130_fd_pr__cap_mim_m3_1 W=4.84 L=4.84
X14 C2   BOTTOM sky130_fd_pr__cap_mim_m3_1 W=4.84 L=4.84
X15 C2   BOTTOM sky130_fd_pr__cap_mim_m3_1 W=4.84 L=4.84
X16 C2   BOTTOM sky130_fd_pr__cap_mim_m3_1 W=4.84 L=4.84
X17 C2   BOTTOM sky130_fd_pr__cap_mim_m3_1 W=4.84 L=4.84
X18 C2   BOTTOM sky130_fd_pr__cap_mim_m3_1 W=4.84 L=4.84
X19 C2   BOTTOM sky130_fd_pr__cap_mim_m3_1 W=4.84 L=4.84
X20 C2   BOTTOM sky130_fd_pr__cap_mim_m3_1 W=4.84 L=4.84
X21 C2   BOTTOM sky130_fd_pr__cap_mim_m3_1 W=4.84 L=4.84
X22 C2   BOTTOM sky130_fd_pr__cap_mim_m3_1 W=4.84 L=4.84
X23 C2   BOTTOM sky130_fd_pr__cap_mim_m3_1 W=4.84 L=4.84
X24 C2   BOTTOM sky130_fd_pr__cap_mim_m3_1 W=4.84 L=4.84
X25 C2   BOTTOM sky130_fd_pr__cap_mim_m3_1 W=4.84 L=4.84
X26 C2   BOTTOM sky130_fd_pr__cap_mim_m3_1 W=4.84 L=4.84
X27 C2   BOTTOM sky130_fd_pr__cap_mim_m3_1 W=4.84 L=4.84
X28 C2   BOTTOM sky130_fd_pr__cap_mim_m3_1 W=4.84 L=4.84
X29 C2   BOTTOM sky130_fd_pr__cap_mim_m3_1 W=4.84 L=4.84
X30 C2   BOTTOM sky130_fd_pr__cap_mim_m3_1 W=4.84 L=4.84
X31 C2   BOTTOM sky130_fd_pr__cap_mim_m3_1 W=4.84 L=4.84
X32 C2   BOTTOM sky130_fd_pr__cap_mim_m3_1 W=4.84 L=4.84
X33 C2   BOTTOM sky130_fd_pr__cap_mim_m3_1 W=4.84 L=4.84
X34 C2   BOTTOM sky130_fd_pr__cap_mim_m3_1 W=4.84 L=4.84
X35 C2   BOTTOM sky130_fd_pr__cap_mim_m3_1 W=4.84 L=4.84
X36 C2   BOTTOM sky130_fd_pr__cap_mim_m3_1 W=4.84 L=4.84
X37 C2   BOTTOM sky130_fd_pr__cap_mim_m3_1 W=4.84 L=4.84
X38 C2   BOTTOM sky130_fd_pr__cap_mim_m3_1 W=4.84 L=4.84
X39 C2   BOTTOM sky130_fd_pr__cap_mim_m3_1 W=4.84 L=4.84
X40 C2   BOTTOM sky130_fd_pr__cap_mim_m3_1 W=4.84 L=4.84
X41 C2   BOTTOM sky130_fd_pr__cap_mim_m3_1 W=4.84 L=4.84
X42 C2   BOTTOM sky130_fd_pr__cap_mim_m3_1 W=4.84 L=4.84
X43 C2   BOTTOM sky130_fd_pr__cap_mim_m3_1 W=4.84 L=4.84
X44 C2   BOTTOM sky130_fd_pr__cap_mim_m3_1 W=4.84 L=4.84
X45 C2   BOTTOM sky130_fd_pr__cap_mim_m3_1 W=4.84 L=4.84
X46 C2   BOTTOM sky130_fd_pr__cap_mim_m3_1 W=4.84 L=4.84
X47 C2   BOTTOM sky130_fd_pr__cap_mim_m3_1 W=4.84 L=4.84
.ends cap_csa
