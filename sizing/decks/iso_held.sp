iso_held: res_iso_pw held at both ends
* ----------------------------------------------------------------------------
* iso_held.sp   res_iso_pw held at both ends
* ----------------------------------------------------------------------------
* A kept case, not a figure of the design. The currents into the two ends
* and the well must sum to zero.

@LIBRARY@
.options gmin=1e-15

Vhigh          high          0             1.6
Vlow           low           0             1.5
Vwell          well          0             3.3
Xheld          high          low  well  sky130_fd_pr__res_iso_pw w=2.65 l=@ISO_L@

.control
set num_threads=1
op
let held_high = i(Vhigh)
let held_low  = i(Vlow)
let held_well = i(Vwell)
echo "held_high = $&held_high"
echo "held_low = $&held_low"
echo "held_well = $&held_well"
echo "deck_end = 1"
.endc
.end
