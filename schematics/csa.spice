* ----------------------------------------------------------------------------
* csa.spice   charge-sensitive preamplifier with continuous reset
* ----------------------------------------------------------------------------
* A folded cascode on pair_input. The input pair's drains fold into nfet
* sinks of 23 uA a side, and 3 uA a side runs up through nfet cascodes into
* a pfet mirror, so the cascode branches are the output stage of about 6 uA
* and the CSA draws about 46 uA in all. A telescopic cascode would leave its
* output near 1.7 V at the hot corner, below the 2.2 V to 2.6 V at which
* the reset element holds the CSA output, so the stage is folded. Its
* output, loaded by the pole-zero network, is the dominant pole.
*
* The bias block feeds the tail's current into TAIL from its pfet mirror,
* and gives the gates of the sinks and cascodes, the pair's second input
* VREF and the reset gate VRESET (schematics/bias.spice).

.include "../build/spice/pair_input.spice"
.include "../build/spice/reset_csa.spice"
.include "../build/spice/cap_csa.spice"

.subckt csa VDD VSS IN OUT PZ VREF VRESET TAIL BIAS_SINK BIAS_CASCODE

* ---- Input pair, its n-well on the tail --------------------------------------
Xpair      fold_a fold_b IN VREF TAIL TAIL pair_input

* ---- Feedback and pole-zero network --------------------------------------------
* The reset element and its 46 copies share gate and source, and their
* n-well sits on the output. Cf is one unit of cap_csa and the 46 units of
* the network's capacitor deliver 46 times the input charge to PZ.
Xreset     IN PZ reset_gate OUT OUT reset_csa
Xcap       IN PZ OUT VSS cap_csa

* ---- Reset gate, held through 56 res_seg leaves -------------------------------
* The gate and the copies' gates would load the output with 8.8 pF at a fixed
* bias, since their sources and n-wells follow it. Held through about
* 2 MOhm, the gate follows the output above about 10 kHz, while the CSA's
* decay, 181 us at its fastest, still sees a fixed gate (sizing report,
* section 3).
Xgate_1  VRESET     gate_1     VSS sky130_fd_pr__res_xhigh_po_0p35 L=5 W=0.35
Xgate_2  gate_1     gate_2     VSS sky130_fd_pr__res_xhigh_po_0p35 L=5 W=0.35
Xgate_3  gate_2     gate_3     VSS sky130_fd_pr__res_xhigh_po_0p35 L=5 W=0.35
Xgate_4  gate_3     gate_4     VSS sky130_fd_pr__res_xhigh_po_0p35 L=5 W=0.35
Xgate_5  gate_4     gate_5     VSS sky130_fd_pr__res_xhigh_po_0p35 L=5 W=0.35
Xgate_6  gate_5     gate_6     VSS sky130_fd_pr__res_xhigh_po_0p35 L=5 W=0.35
Xgate_7  gate_6     gate_7     VSS sky130_fd_pr__res_xhigh_po_0p35 L=5 W=0.35
Xgate_8  gate_7     gate_8     VSS sky130_fd_pr__res_xhigh_po_0p35 L=5 W=0.35
Xgate_9  gate_8     gate_9     VSS sky130_fd_pr__res_xhigh_po_0p35 L=5 W=0.35
Xgate_10 gate_9     gate_10    VSS sky130_fd_pr__res_xhigh_po_0p35 L=5 W=0.35
Xgate_11 gate_10    gate_11    VSS sky130_fd_pr__res_xhigh_po_0p35 L=5 W=0.35
Xgate_12 gate_11    gate_12    VSS sky130_fd_pr__res_xhigh_po_0p35 L=5 W=0.35
Xgate_13 gate_12    gate_13    VSS sky130_fd_pr__res_xhigh_po_0p35 L=5 W=0.35
Xgate_14 gate_13    gate_14    VSS sky130_fd_pr__res_xhigh_po_0p35 L=5 W=0.35
Xgate_15 gate_14    gate_15    VSS sky130_fd_pr__res_xhigh_po_0p35 L=5 W=0.35
Xgate_16 gate_15    gate_16    VSS sky130_fd_pr__res_xhigh_po_0p35 L=5 W=0.35
Xgate_17 gate_16    gate_17    VSS sky130_fd_pr__res_xhigh_po_0p35 L=5 W=0.35
Xgate_18 gate_17    gate_18    VSS sky130_fd_pr__res_xhigh_po_0p35 L=5 W=0.35
Xgate_19 gate_18    gate_19    VSS sky130_fd_pr__res_xhigh_po_0p35 L=5 W=0.35
Xgate_20 gate_19    gate_20    VSS sky130_fd_pr__res_xhigh_po_0p35 L=5 W=0.35
Xgate_21 gate_20    gate_21    VSS sky130_fd_pr__res_xhigh_po_0p35 L=5 W=0.35
Xgate_22 gate_21    gate_22    VSS sky130_fd_pr__res_xhigh_po_0p35 L=5 W=0.35
Xgate_23 gate_22    gate_23    VSS sky130_fd_pr__res_xhigh_po_0p35 L=5 W=0.35
Xgate_24 gate_23    gate_24    VSS sky130_fd_pr__res_xhigh_po_0p35 L=5 W=0.35
Xgate_25 gate_24    gate_25    VSS sky130_fd_pr__res_xhigh_po_0p35 L=5 W=0.35
Xgate_26 gate_25    gate_26    VSS sky130_fd_pr__res_xhigh_po_0p35 L=5 W=0.35
Xgate_27 gate_26    gate_27    VSS sky130_fd_pr__res_xhigh_po_0p35 L=5 W=0.35
Xgate_28 gate_27    gate_28    VSS sky130_fd_pr__res_xhigh_po_0p35 L=5 W=0.35
Xgate_29 gate_28    gate_29    VSS sky130_fd_pr__res_xhigh_po_0p35 L=5 W=0.35
Xgate_30 gate_29    gate_30    VSS sky130_fd_pr__res_xhigh_po_0p35 L=5 W=0.35
Xgate_31 gate_30    gate_31    VSS sky130_fd_pr__res_xhigh_po_0p35 L=5 W=0.35
Xgate_32 gate_31    gate_32    VSS sky130_fd_pr__res_xhigh_po_0p35 L=5 W=0.35
Xgate_33 gate_32    gate_33    VSS sky130_fd_pr__res_xhigh_po_0p35 L=5 W=0.35
Xgate_34 gate_33    gate_34    VSS sky130_fd_pr__res_xhigh_po_0p35 L=5 W=0.35
Xgate_35 gate_34    gate_35    VSS sky130_fd_pr__res_xhigh_po_0p35 L=5 W=0.35
Xgate_36 gate_35    gate_36    VSS sky130_fd_pr__res_xhigh_po_0p35 L=5 W=0.35
Xgate_37 gate_36    gate_37    VSS sky130_fd_pr__res_xhigh_po_0p35 L=5 W=0.35
Xgate_38 gate_37    gate_38    VSS sky130_fd_pr__res_xhigh_po_0p35 L=5 W=0.35
Xgate_39 gate_38    gate_39    VSS sky130_fd_pr__res_xhigh_po_0p35 L=5 W=0.35
Xgate_40 gate_39    gate_40    VSS sky130_fd_pr__res_xhigh_po_0p35 L=5 W=0.35
Xgate_41 gate_40    gate_41    VSS sky130_fd_pr__res_xhigh_po_0p35 L=5 W=0.35
Xgate_42 gate_41    gate_42    VSS sky130_fd_pr__res_xhigh_po_0p35 L=5 W=0.35
Xgate_43 gate_42    gate_43    VSS sky130_fd_pr__res_xhigh_po_0p35 L=5 W=0.35
Xgate_44 gate_43    gate_44    VSS sky130_fd_pr__res_xhigh_po_0p35 L=5 W=0.35
Xgate_45 gate_44    gate_45    VSS sky130_fd_pr__res_xhigh_po_0p35 L=5 W=0.35
Xgate_46 gate_45    gate_46    VSS sky130_fd_pr__res_xhigh_po_0p35 L=5 W=0.35
Xgate_47 gate_46    gate_47    VSS sky130_fd_pr__res_xhigh_po_0p35 L=5 W=0.35
Xgate_48 gate_47    gate_48    VSS sky130_fd_pr__res_xhigh_po_0p35 L=5 W=0.35
Xgate_49 gate_48    gate_49    VSS sky130_fd_pr__res_xhigh_po_0p35 L=5 W=0.35
Xgate_50 gate_49    gate_50    VSS sky130_fd_pr__res_xhigh_po_0p35 L=5 W=0.35
Xgate_51 gate_50    gate_51    VSS sky130_fd_pr__res_xhigh_po_0p35 L=5 W=0.35
Xgate_52 gate_51    gate_52    VSS sky130_fd_pr__res_xhigh_po_0p35 L=5 W=0.35
Xgate_53 gate_52    gate_53    VSS sky130_fd_pr__res_xhigh_po_0p35 L=5 W=0.35
Xgate_54 gate_53    gate_54    VSS sky130_fd_pr__res_xhigh_po_0p35 L=5 W=0.35
Xgate_55 gate_54    gate_55    VSS sky130_fd_pr__res_xhigh_po_0p35 L=5 W=0.35
Xgate_56 gate_55    reset_gate VSS sky130_fd_pr__res_xhigh_po_0p35 L=5 W=0.35

* ---- Folding sinks, eight stacks of eight nfet_m leaves a side ----------------
* Each side carries 23 uA at W/L = 1 and L = 16 um, so the sinks run in
* strong inversion with a 1/f current noise that falls as 1 / L^2. Weakly
* inverted or short, their noise would rival the input pair's.
Xsink_a1_1 fold_a       BIAS_SINK    sink_a1_1    VSS    sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
Xsink_a1_2 sink_a1_1    BIAS_SINK    sink_a1_2    VSS    sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
Xsink_a1_3 sink_a1_2    BIAS_SINK    sink_a1_3    VSS    sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
Xsink_a1_4 sink_a1_3    BIAS_SINK    sink_a1_4    VSS    sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
Xsink_a1_5 sink_a1_4    BIAS_SINK    sink_a1_5    VSS    sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
Xsink_a1_6 sink_a1_5    BIAS_SINK    sink_a1_6    VSS    sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
Xsink_a1_7 sink_a1_6    BIAS_SINK    sink_a1_7    VSS    sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
Xsink_a1_8 sink_a1_7    BIAS_SINK    VSS          VSS    sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
Xsink_a2_1 fold_a       BIAS_SINK    sink_a2_1    VSS    sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
Xsink_a2_2 sink_a2_1    BIAS_SINK    sink_a2_2    VSS    sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
Xsink_a2_3 sink_a2_2    BIAS_SINK    sink_a2_3    VSS    sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
Xsink_a2_4 sink_a2_3    BIAS_SINK    sink_a2_4    VSS    sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
Xsink_a2_5 sink_a2_4    BIAS_SINK    sink_a2_5    VSS    sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
Xsink_a2_6 sink_a2_5    BIAS_SINK    sink_a2_6    VSS    sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
Xsink_a2_7 sink_a2_6    BIAS_SINK    sink_a2_7    VSS    sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
Xsink_a2_8 sink_a2_7    BIAS_SINK    VSS          VSS    sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
Xsink_a3_1 fold_a       BIAS_SINK    sink_a3_1    VSS    sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
Xsink_a3_2 sink_a3_1    BIAS_SINK    sink_a3_2    VSS    sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
Xsink_a3_3 sink_a3_2    BIAS_SINK    sink_a3_3    VSS    sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
Xsink_a3_4 sink_a3_3    BIAS_SINK    sink_a3_4    VSS    sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
Xsink_a3_5 sink_a3_4    BIAS_SINK    sink_a3_5    VSS    sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
Xsink_a3_6 sink_a3_5    BIAS_SINK    sink_a3_6    VSS    sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
Xsink_a3_7 sink_a3_6    BIAS_SINK    sink_a3_7    VSS    sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
Xsink_a3_8 sink_a3_7    BIAS_SINK    VSS          VSS    sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
Xsink_a4_1 fold_a       BIAS_SINK    sink_a4_1    VSS    sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
Xsink_a4_2 sink_a4_1    BIAS_SINK    sink_a4_2    VSS    sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
Xsink_a4_3 sink_a4_2    BIAS_SINK    sink_a4_3    VSS    sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
Xsink_a4_4 sink_a4_3    BIAS_SINK    sink_a4_4    VSS    sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
Xsink_a4_5 sink_a4_4    BIAS_SINK    sink_a4_5    VSS    sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
Xsink_a4_6 sink_a4_5    BIAS_SINK    sink_a4_6    VSS    sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
Xsink_a4_7 sink_a4_6    BIAS_SINK    sink_a4_7    VSS    sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
Xsink_a4_8 sink_a4_7    BIAS_SINK    VSS          VSS    sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
Xsink_a5_1 fold_a       BIAS_SINK    sink_a5_1    VSS    sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
Xsink_a5_2 sink_a5_1    BIAS_SINK    sink_a5_2    VSS    sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
Xsink_a5_3 sink_a5_2    BIAS_SINK    sink_a5_3    VSS    sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
Xsink_a5_4 sink_a5_3    BIAS_SINK    sink_a5_4    VSS    sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
Xsink_a5_5 sink_a5_4    BIAS_SINK    sink_a5_5    VSS    sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
Xsink_a5_6 sink_a5_5    BIAS_SINK    sink_a5_6    VSS    sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
Xsink_a5_7 sink_a5_6    BIAS_SINK    sink_a5_7    VSS    sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
Xsink_a5_8 sink_a5_7    BIAS_SINK    VSS          VSS    sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
Xsink_a6_1 fold_a       BIAS_SINK    sink_a6_1    VSS    sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
Xsink_a6_2 sink_a6_1    BIAS_SINK    sink_a6_2    VSS    sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
Xsink_a6_3 sink_a6_2    BIAS_SINK    sink_a6_3    VSS    sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
Xsink_a6_4 sink_a6_3    BIAS_SINK    sink_a6_4    VSS    sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
Xsink_a6_5 sink_a6_4    BIAS_SINK    sink_a6_5    VSS    sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
Xsink_a6_6 sink_a6_5    BIAS_SINK    sink_a6_6    VSS    sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
Xsink_a6_7 sink_a6_6    BIAS_SINK    sink_a6_7    VSS    sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
Xsink_a6_8 sink_a6_7    BIAS_SINK    VSS          VSS    sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
Xsink_a7_1 fold_a       BIAS_SINK    sink_a7_1    VSS    sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
Xsink_a7_2 sink_a7_1    BIAS_SINK    sink_a7_2    VSS    sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
Xsink_a7_3 sink_a7_2    BIAS_SINK    sink_a7_3    VSS    sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
Xsink_a7_4 sink_a7_3    BIAS_SINK    sink_a7_4    VSS    sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
Xsink_a7_5 sink_a7_4    BIAS_SINK    sink_a7_5    VSS    sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
Xsink_a7_6 sink_a7_5    BIAS_SINK    sink_a7_6    VSS    sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
Xsink_a7_7 sink_a7_6    BIAS_SINK    sink_a7_7    VSS    sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
Xsink_a7_8 sink_a7_7    BIAS_SINK    VSS          VSS    sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
Xsink_a8_1 fold_a       BIAS_SINK    sink_a8_1    VSS    sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
Xsink_a8_2 sink_a8_1    BIAS_SINK    sink_a8_2    VSS    sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
Xsink_a8_3 sink_a8_2    BIAS_SINK    sink_a8_3    VSS    sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
Xsink_a8_4 sink_a8_3    BIAS_SINK    sink_a8_4    VSS    sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
Xsink_a8_5 sink_a8_4    BIAS_SINK    sink_a8_5    VSS    sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
Xsink_a8_6 sink_a8_5    BIAS_SINK    sink_a8_6    VSS    sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
Xsink_a8_7 sink_a8_6    BIAS_SINK    sink_a8_7    VSS    sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
Xsink_a8_8 sink_a8_7    BIAS_SINK    VSS          VSS    sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
Xsink_b1_1 fold_b       BIAS_SINK    sink_b1_1    VSS    sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
Xsink_b1_2 sink_b1_1    BIAS_SINK    sink_b1_2    VSS    sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
Xsink_b1_3 sink_b1_2    BIAS_SINK    sink_b1_3    VSS    sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
Xsink_b1_4 sink_b1_3    BIAS_SINK    sink_b1_4    VSS    sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
Xsink_b1_5 sink_b1_4    BIAS_SINK    sink_b1_5    VSS    sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
Xsink_b1_6 sink_b1_5    BIAS_SINK    sink_b1_6    VSS    sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
Xsink_b1_7 sink_b1_6    BIAS_SINK    sink_b1_7    VSS    sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
Xsink_b1_8 sink_b1_7    BIAS_SINK    VSS          VSS    sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
Xsink_b2_1 fold_b       BIAS_SINK    sink_b2_1    VSS    sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
Xsink_b2_2 sink_b2_1    BIAS_SINK    sink_b2_2    VSS    sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
Xsink_b2_3 sink_b2_2    BIAS_SINK    sink_b2_3    VSS    sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
Xsink_b2_4 sink_b2_3    BIAS_SINK    sink_b2_4    VSS    sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
Xsink_b2_5 sink_b2_4    BIAS_SINK    sink_b2_5    VSS    sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
Xsink_b2_6 sink_b2_5    BIAS_SINK    sink_b2_6    VSS    sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
Xsink_b2_7 sink_b2_6    BIAS_SINK    sink_b2_7    VSS    sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
Xsink_b2_8 sink_b2_7    BIAS_SINK    VSS          VSS    sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
Xsink_b3_1 fold_b       BIAS_SINK    sink_b3_1    VSS    sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
Xsink_b3_2 sink_b3_1    BIAS_SINK    sink_b3_2    VSS    sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
Xsink_b3_3 sink_b3_2    BIAS_SINK    sink_b3_3    VSS    sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
Xsink_b3_4 sink_b3_3    BIAS_SINK    sink_b3_4    VSS    sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
Xsink_b3_5 sink_b3_4    BIAS_SINK    sink_b3_5    VSS    sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
Xsink_b3_6 sink_b3_5    BIAS_SINK    sink_b3_6    VSS    sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
Xsink_b3_7 sink_b3_6    BIAS_SINK    sink_b3_7    VSS    sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
Xsink_b3_8 sink_b3_7    BIAS_SINK    VSS          VSS    sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
Xsink_b4_1 fold_b       BIAS_SINK    sink_b4_1    VSS    sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
Xsink_b4_2 sink_b4_1    BIAS_SINK    sink_b4_2    VSS    sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
Xsink_b4_3 sink_b4_2    BIAS_SINK    sink_b4_3    VSS    sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
Xsink_b4_4 sink_b4_3    BIAS_SINK    sink_b4_4    VSS    sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
Xsink_b4_5 sink_b4_4    BIAS_SINK    sink_b4_5    VSS    sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
Xsink_b4_6 sink_b4_5    BIAS_SINK    sink_b4_6    VSS    sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
Xsink_b4_7 sink_b4_6    BIAS_SINK    sink_b4_7    VSS    sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
Xsink_b4_8 sink_b4_7    BIAS_SINK    VSS          VSS    sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
Xsink_b5_1 fold_b       BIAS_SINK    sink_b5_1    VSS    sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
Xsink_b5_2 sink_b5_1    BIAS_SINK    sink_b5_2    VSS    sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
Xsink_b5_3 sink_b5_2    BIAS_SINK    sink_b5_3    VSS    sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
Xsink_b5_4 sink_b5_3    BIAS_SINK    sink_b5_4    VSS    sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
Xsink_b5_5 sink_b5_4    BIAS_SINK    sink_b5_5    VSS    sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
Xsink_b5_6 sink_b5_5    BIAS_SINK    sink_b5_6    VSS    sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
Xsink_b5_7 sink_b5_6    BIAS_SINK    sink_b5_7    VSS    sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
Xsink_b5_8 sink_b5_7    BIAS_SINK    VSS          VSS    sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
Xsink_b6_1 fold_b       BIAS_SINK    sink_b6_1    VSS    sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
Xsink_b6_2 sink_b6_1    BIAS_SINK    sink_b6_2    VSS    sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
Xsink_b6_3 sink_b6_2    BIAS_SINK    sink_b6_3    VSS    sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
Xsink_b6_4 sink_b6_3    BIAS_SINK    sink_b6_4    VSS    sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
Xsink_b6_5 sink_b6_4    BIAS_SINK    sink_b6_5    VSS    sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
Xsink_b6_6 sink_b6_5    BIAS_SINK    sink_b6_6    VSS    sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
Xsink_b6_7 sink_b6_6    BIAS_SINK    sink_b6_7    VSS    sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
Xsink_b6_8 sink_b6_7    BIAS_SINK    VSS          VSS    sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
Xsink_b7_1 fold_b       BIAS_SINK    sink_b7_1    VSS    sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
Xsink_b7_2 sink_b7_1    BIAS_SINK    sink_b7_2    VSS    sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
Xsink_b7_3 sink_b7_2    BIAS_SINK    sink_b7_3    VSS    sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
Xsink_b7_4 sink_b7_3    BIAS_SINK    sink_b7_4    VSS    sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
Xsink_b7_5 sink_b7_4    BIAS_SINK    sink_b7_5    VSS    sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
Xsink_b7_6 sink_b7_5    BIAS_SINK    sink_b7_6    VSS    sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
Xsink_b7_7 sink_b7_6    BIAS_SINK    sink_b7_7    VSS    sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
Xsink_b7_8 sink_b7_7    BIAS_SINK    VSS          VSS    sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
Xsink_b8_1 fold_b       BIAS_SINK    sink_b8_1    VSS    sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
Xsink_b8_2 sink_b8_1    BIAS_SINK    sink_b8_2    VSS    sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
Xsink_b8_3 sink_b8_2    BIAS_SINK    sink_b8_3    VSS    sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
Xsink_b8_4 sink_b8_3    BIAS_SINK    sink_b8_4    VSS    sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
Xsink_b8_5 sink_b8_4    BIAS_SINK    sink_b8_5    VSS    sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
Xsink_b8_6 sink_b8_5    BIAS_SINK    sink_b8_6    VSS    sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
Xsink_b8_7 sink_b8_6    BIAS_SINK    sink_b8_7    VSS    sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
Xsink_b8_8 sink_b8_7    BIAS_SINK    VSS          VSS    sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2

* ---- Cascodes, 12 nfet_m leaves a side -------------------------------------------
* The input pair's gate-drain capacitance carries a folding node's voltage
* noise onto IN, so the cascodes take enough gate area to hold their 1/f
* noise below the pair's.
Xcascode_a_1  OUT    BIAS_CASCODE fold_a VSS    sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
Xcascode_a_2  OUT    BIAS_CASCODE fold_a VSS    sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
Xcascode_a_3  OUT    BIAS_CASCODE fold_a VSS    sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
Xcascode_a_4  OUT    BIAS_CASCODE fold_a VSS    sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
Xcascode_a_5  OUT    BIAS_CASCODE fold_a VSS    sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
Xcascode_a_6  OUT    BIAS_CASCODE fold_a VSS    sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
Xcascode_a_7  OUT    BIAS_CASCODE fold_a VSS    sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
Xcascode_a_8  OUT    BIAS_CASCODE fold_a VSS    sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
Xcascode_a_9  OUT    BIAS_CASCODE fold_a VSS    sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
Xcascode_a_10 OUT    BIAS_CASCODE fold_a VSS    sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
Xcascode_a_11 OUT    BIAS_CASCODE fold_a VSS    sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
Xcascode_a_12 OUT    BIAS_CASCODE fold_a VSS    sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
Xcascode_b_1  load   BIAS_CASCODE fold_b VSS    sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
Xcascode_b_2  load   BIAS_CASCODE fold_b VSS    sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
Xcascode_b_3  load   BIAS_CASCODE fold_b VSS    sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
Xcascode_b_4  load   BIAS_CASCODE fold_b VSS    sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
Xcascode_b_5  load   BIAS_CASCODE fold_b VSS    sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
Xcascode_b_6  load   BIAS_CASCODE fold_b VSS    sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
Xcascode_b_7  load   BIAS_CASCODE fold_b VSS    sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
Xcascode_b_8  load   BIAS_CASCODE fold_b VSS    sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
Xcascode_b_9  load   BIAS_CASCODE fold_b VSS    sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
Xcascode_b_10 load   BIAS_CASCODE fold_b VSS    sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
Xcascode_b_11 load   BIAS_CASCODE fold_b VSS    sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
Xcascode_b_12 load   BIAS_CASCODE fold_b VSS    sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2

* ---- Mirror load, 3 pfet_m leaves a side ----------------------------------------
Xload_a_1  OUT    load         VDD    VDD    sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2
Xload_a_2  OUT    load         VDD    VDD    sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2
Xload_a_3  OUT    load         VDD    VDD    sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2
Xload_b_1  load   load         VDD    VDD    sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2
Xload_b_2  load   load         VDD    VDD    sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2
Xload_b_3  load   load         VDD    VDD    sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2

.ends csa
