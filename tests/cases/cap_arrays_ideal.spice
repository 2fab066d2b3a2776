* ----------------------------------------------------------------------------
* cap_arrays_ideal.spice   the four capacitor arrays as ideal capacitors
* ----------------------------------------------------------------------------
* cap_bench.test fills @C1_NODE@ and @C1_FF@ and includes the copy in place
* of the built arrays. Each unit is the hand figure of 49.8002 fF. C1 of
* cap_csa takes the value given, and reaches no plate when @C1_NODE@ is a
* node of its own.

.subckt cap_csa C1 C2 BOTTOM B
Cone           @C1_NODE@     BOTTOM        @C1_FF@f
Ccopy          C2            BOTTOM        2290.809f
.ends cap_csa

.subckt cap_shaper C1 C2 BOTTOM B
Cone           C1            BOTTOM        1992.008f
Ctwo           C2            BOTTOM        1992.008f
.ends cap_shaper

.subckt cap_small C1 C2 BOTTOM B
Cone           C1            BOTTOM        49.8002f
Ctwo           C2            BOTTOM        99.6004f
.ends cap_small

.subckt cap_large C1 C2 BOTTOM B
Cone           C1            BOTTOM        199.2008f
Ctwo           C2            BOTTOM        796.8032f
.ends cap_large
