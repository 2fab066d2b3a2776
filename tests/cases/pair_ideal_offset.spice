* ----------------------------------------------------------------------------
* pair_ideal_offset.spice   ideal pairs, the small one 2 mV high on GB
* ----------------------------------------------------------------------------
* pair_bench.test includes it in place of the built pairs. Each side carries
* 100 uA for each volt that its gate lies below the common source, as a
* pfet pair does about its operating point, and the tail sets the source.
* The small pair's B side sees its gate 2 mV higher than GB.

.subckt pair_input DA DB GA GB S B
Bside_a        S             DA            i = {1e-4 * (v(S) - v(GA))}
Bside_b        S             DB            i = {1e-4 * (v(S) - v(GB))}
.ends pair_input

.subckt pair_small DA DB GA GB S B
Bside_a        S             DA            i = {1e-4 * (v(S) - v(GA))}
Bside_b        S             DB            i = {1e-4 * (v(S) - v(GB) - 0.002)}
.ends pair_small

.subckt pair_large DA DB GA GB S B
Bside_a        S             DA            i = {1e-4 * (v(S) - v(GA))}
Bside_b        S             DB            i = {1e-4 * (v(S) - v(GB))}
.ends pair_large
