* The cells of a made-up noise bench: the bias block's pfet mirror holds
* the tail on its port D1 and the sink line's feed on D2, and a dummy.
.subckt mirror_bias_p_core D1 D2 G S B
X1 S S S B sky130_fd_pr__pfet_g5v0d10v5 l=2 w=2
X2 D1 G S B sky130_fd_pr__pfet_g5v0d10v5 l=2 w=2
X3 D2 G S B sky130_fd_pr__pfet_g5v0d10v5 l=2 w=2
.ends mirror_bias_p_core

.subckt mirror_bias_p D1 D2 G S B
X1 D1 D2 G S B mirror_bias_p_core
.ends mirror_bias_p

.subckt bias VDD VSS TAIL
Xmirror_p TAIL sink_raw vbp_q VDD VDD mirror_bias_p
Xsink_1 sink_raw sink_raw VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
.ends bias

.subckt sdd_channel VDD VSS
Xbias VDD VSS tail bias
.ends sdd_channel
