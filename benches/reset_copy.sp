reset_copy bench: ratio error of the reset element's pole-zero copy
* ----------------------------------------------------------------------------
* reset_copy.sp   ratio error of the reset element's pole-zero copy
* ----------------------------------------------------------------------------
* Both drains are held at the 1.6 V reference and the gate at 1.8 V. The
* reset element's drain node takes ileak from a current source, and Vhold
* carries what the element gives beyond it. A loop of high gain, a bench
* element, moves S and the n-well B until that excess is nil, so the
* element carries ileak. Its transresistance of 1e18 ohm leaves under
* 1e-18 A of excess with S within a volt of its start.

.param ileak=10p

* ---- Bias and drains -----------------------------------------------------------
Vgate      g      0    1.8
Vreference ref    0    1.6
Ileak      d1     0    {ileak}
Velement   e1     d1   0
Vhold      d1     ref  0
Vcopy      d2     ref  0

* ---- Loop on the CSA output ----------------------------------------------------
Vstart     start  0    2.4
Hloop      s      start  Vhold  -1e18
xreset     e1 d2 g s s reset_csa

* ---- Measurement -------------------------------------------------------------
* The ratio error starts at 1000 %. An element that carries nothing, or a
* copy current under a tenth of 46 times the element's, as an open drain
* gives, leaves it there, so a failed measurement prints a figure that
* fails its row.

.control
set num_threads=1
op
let element = i(Velement)
let copy    = i(Vcopy)
let error   = 1000
if (element > 0) & (copy > 2.8 * element)
  let error = (46 * element / copy - 1) * 100
end
let element_pa = element * 1e12
let copy_pa    = copy * 1e12
let excess_fa  = i(Vhold) * 1e15
let source_v   = v(s)
echo "copy_error_pct = $&error"
echo "element_pa = $&element_pa"
echo "copy_pa = $&copy_pa"
echo "excess_fa = $&excess_fa"
echo "source_v = $&source_v"
.endc
.end
