mirror_p14_small unit currents at the mirror bench's operating point
* ----------------------------------------------------------------------------
* mirror_p14_small_units.sp   unit drain currents of mirror_p14_small
* ----------------------------------------------------------------------------
* bench.test replaces @PDK_ROOT@ and @CELLS@ and runs the copy in its run
* folder. Supply and temperature are those of the tt corner in
* signoff/primitives.limits.toml.

.lib @PDK_ROOT@/sky130A/libs.tech/combined/sky130.lib.spice tt
.include @CELLS@
.option gmin=1e-15
.temp 27

* ---- Mirror as in benches/mirror.sp ----------------------------------------
* 5 uA into D1 and G. The output drain is held at the diode's voltage
* through a 0 V sense source.

VDD    vdd  0    3.3
xdut   in   out  in   vdd  vdd  mirror_p14_small
Iin    in   0    5u
Vsense out  hold 0
Ehold  hold 0    in   0    1

* ---- Unit currents -----------------------------------------------------------
* x1 is the core inside the ring's subcircuit. Its instance X4 is the one
* input unit and X2 an output unit; bench.test asserts both from the netlist.

.control
set num_threads=1
op
let input_unit  = @m.xdut.x1.x4.msky130_fd_pr__pfet_g5v0d10v5[id]
let output_unit = @m.xdut.x1.x2.msky130_fd_pr__pfet_g5v0d10v5[id]
echo "input_unit_a = $&input_unit"
echo "output_unit_a = $&output_unit"
.endc
.end
