switch: on resistance of a tap switch at one crossing
* ----------------------------------------------------------------------------
* switch.sp   on resistance of a tap switch at one crossing
* ----------------------------------------------------------------------------
* The sizing script fills each placeholder and runs the deck in its own folder.
* A pfet_g5v0d10v5 of W = 1 um and L = 0.5 um, its source at the virtual
* ground, its gate at 0 V and its n-well at VDD, with 10 mV across it.

@LIBRARY@
.temp @TEMP@
.options gmin=1e-15

Vsource        source        0             @VIRTUAL_GROUND@
Vdrain         drain         0             {@VIRTUAL_GROUND@ - 0.01}
Vgate          gate          0             0
Vwell          well          0             @VDD@
Xswitch drain gate source well sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5

.control
set num_threads=1
op
let switch_ron = 0.01 / abs(i(Vdrain))
echo "switch_ron = $&switch_ron"
echo "deck_end = 1"
.endc
.end
