* ----------------------------------------------------------------------------
* reset_csa_open_copy.spice   reset_csa with the copies' drain left open
* ----------------------------------------------------------------------------
* reset_bench.test includes it in place of the built reset_csa. D2 reaches
* nothing inside, so the copies carry no current.

.subckt reset_csa D1 D2 G S B
Relement S D1    80G
Rcopy    S open  {80G / 46}
.ends reset_csa
