* ----------------------------------------------------------------------------
* sdd_channel.spice   SDD readout channel: bias and CSA so far
* ----------------------------------------------------------------------------
* Until the shaper lands, OUT is the CSA's pole-zero port, which the
* benches hold at a virtual ground of their own. PD and PT0 to PT3 reach
* nothing yet; the power-down and the shaper's code come with those parts.

.include "bias.spice"
.include "csa.spice"

.subckt sdd_channel VDD VSS IN OUT PD PT0 PT1 PT2 PT3

* ---- Bias ----------------------------------------------------------------------
Xbias  VDD VSS tail vref vreset bias_sink bias_cascode bias_pair_cascode bias

* ---- Preamplifier ------------------------------------------------------------
Xcsa   VDD VSS IN csa_out OUT vref vreset tail bias_sink bias_cascode bias_pair_cascode csa

.ends sdd_channel
