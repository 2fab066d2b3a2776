stack bench: drain current of the listed stacks against strings of their leaf
* ----------------------------------------------------------------------------
* stack.sp   drain current of the listed stacks against strings of their leaf
* ----------------------------------------------------------------------------
* Each stack runs with its gate 1.5 V and its drain 1.0 V from its source,
* beside strings of the same leaf written here from the leaf table, kit
* devices of W = 2 um and L = 2 um in series on the same gate and drain.
* The ratio error is the stack's drain current over P times a string's,
* less one, in %. The large stack's string current is the mean of a bank of
* 16 strings, so that in the mismatch samples the bank adds a quarter of
* the stack's own variance. gm/I is the large stack's, from a second
* operating point with the gate 1 mV further on.

VDD vdd 0 {vdd}

* ---- Strings of the leaves ----------------------------------------------------
.subckt string_pfet_m d g s b
X1 n1 g s  b sky130_fd_pr__pfet_g5v0d10v5 L=2 W=2
X2 n2 g n1 b sky130_fd_pr__pfet_g5v0d10v5 L=2 W=2
X3 n3 g n2 b sky130_fd_pr__pfet_g5v0d10v5 L=2 W=2
X4 d  g n3 b sky130_fd_pr__pfet_g5v0d10v5 L=2 W=2
.ends string_pfet_m

.subckt string_nfet_m d g s b
X1 n1 g s  b sky130_fd_pr__nfet_g5v0d10v5 L=2 W=2
X2 d  g n1 b sky130_fd_pr__nfet_g5v0d10v5 L=2 W=2
.ends string_nfet_m

* ---- Large stack: pfet_m, 4 strings of 4 leaves -----------------------------
xlarge drain_large gate_p vdd vdd stack_large
Vgate_p        vdd        gate_p       1.5
Vdrain_p       vdd        drain_p      1.0
Vsense_large   drain_p    drain_large  0

* ---- Bank of 16 strings of pfet_m ---------------------------------------------
Xbank_1        drain_bank gate_p vdd vdd string_pfet_m
Xbank_2        drain_bank gate_p vdd vdd string_pfet_m
Xbank_3        drain_bank gate_p vdd vdd string_pfet_m
Xbank_4        drain_bank gate_p vdd vdd string_pfet_m
Xbank_5        drain_bank gate_p vdd vdd string_pfet_m
Xbank_6        drain_bank gate_p vdd vdd string_pfet_m
Xbank_7        drain_bank gate_p vdd vdd string_pfet_m
Xbank_8        drain_bank gate_p vdd vdd string_pfet_m
Xbank_9        drain_bank gate_p vdd vdd string_pfet_m
Xbank_10       drain_bank gate_p vdd vdd string_pfet_m
Xbank_11       drain_bank gate_p vdd vdd string_pfet_m
Xbank_12       drain_bank gate_p vdd vdd string_pfet_m
Xbank_13       drain_bank gate_p vdd vdd string_pfet_m
Xbank_14       drain_bank gate_p vdd vdd string_pfet_m
Xbank_15       drain_bank gate_p vdd vdd string_pfet_m
Xbank_16       drain_bank gate_p vdd vdd string_pfet_m
Vsense_bank    drain_p    drain_bank   0

* ---- Small stack: nfet_m, 1 string of 2 leaves ------------------------------
xsmall drain_small gate_n 0 0 stack_small
Vgate_n        gate_n     0            1.5
Vdrain_n       drain_n    0            1.0
Vsense_small   drain_n    drain_small  0

Xstring_n      drain_string_n gate_n 0 0 string_nfet_m
Vsense_string_n drain_n   drain_string_n 0

.control
set num_threads=1

* ---- Operating point --------------------------------------------------------
op
let error_large = (i(Vsense_large) / (4 * i(Vsense_bank) / 16) - 1) * 100
let error_small = (i(Vsense_small) / i(Vsense_string_n) - 1) * 100
let current_large = abs(i(Vsense_large)) * 1e6
let current_string_p = abs(i(Vsense_bank)) / 16 * 1e6
let current_small = abs(i(Vsense_small)) * 1e6
let current_string_n = abs(i(Vsense_string_n)) * 1e6
echo "ratio_error_large_pct = $&error_large"
echo "ratio_error_small_pct = $&error_small"
echo "current_large_ua = $&current_large"
echo "current_string_p_ua = $&current_string_p"
echo "current_small_ua = $&current_small"
echo "current_string_n_ua = $&current_string_n"

* ---- Gate 1 mV further on ---------------------------------------------------
* The second operating point is a plot of its own, so the first one's
* current is carried over as a variable.
set current_large = $&current_large
alter Vgate_p dc = 1.501
op
let gm_over_id = (abs(i(Vsense_large)) * 1e6 / $current_large - 1) / 1m
echo "gm_over_id_large_per_v = $&gm_over_id"
.endc
.end
