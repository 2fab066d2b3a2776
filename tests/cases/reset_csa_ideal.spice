* ----------------------------------------------------------------------------
* reset_csa_ideal.spice   reset_csa of ideal resistors with a set ratio
* ----------------------------------------------------------------------------
* reset_bench.test replaces @SCALE@ and includes the copy in place of the
* built reset_csa. The element is 80 GOhm from S to D1, so the bench's loop
* puts S 0.8 V above the drains at 10 pA. The copies are 1 / 46 of it times
* @SCALE@, so the bench must read a ratio error of @SCALE@ less one.

.subckt reset_csa D1 D2 G S B
Relement S D1 80G
Rcopy    S D2 {80G * @SCALE@ / 46}
.ends reset_csa
