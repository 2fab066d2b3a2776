mismatch: threshold spread of the input finger and the reset element
* ----------------------------------------------------------------------------
* mismatch.sp   threshold spread of input finger and reset element
* ----------------------------------------------------------------------------
* The sizing script fills each placeholder and runs the deck in its own folder.
* Every instance draws its own mismatch, so one operating point holds
* @COUNT@ samples of each device. The seed is fixed.

.options seed=@SEED@ gmin=1e-15
@LIBRARY@
.temp @TEMP@
.param vdd=@VDD@

Vsource  source  0  {vdd}
Vgate    gate    0  {vdd-@INPUT_VSG@}
Vdrain   drain   0  {vdd-1.6}
Vreset_source  reset_source  0  {@RESET_GATE@+@RESET_VSG@}
Vreset_gate    reset_gate    0  @RESET_GATE@
Vreset_drain   reset_drain   0  @VIRTUAL_GROUND@
@INSTANCES@

.control
set num_threads=1
op
@PRINTS@
echo "deck_end = 1"
.endc
.end
