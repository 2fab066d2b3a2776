mos: device figures of the channel at one corner
* ----------------------------------------------------------------------------
* mos.sp   device figures of the channel at one corner
* ----------------------------------------------------------------------------
* The sizing script fills each placeholder and runs the deck in its own folder.

@LIBRARY@
.temp @TEMP@
.options gmin=1e-15
.param vdd=@VDD@

* ---- Input finger, gate sweep ----------------------------------------------
Vsource_sweep  source_sweep  0  {vdd}
Vdrain_sweep   drain_sweep   0  {vdd-1.6}
Vgate_sweep    gate_sweep    0  {vdd-1}
Xsweep drain_sweep gate_sweep source_sweep source_sweep sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5

* ---- Input finger at the pair's current, for noise -------------------------
* The gate voltage comes from the sweep. The drain is held by a noiseless
* inductor, so inoise is the finger's own.
Vsource_noise  source_noise  0             {vdd}
Vinput         gate_noise    0             dc {vdd-1} ac 1
Xnoise drain_noise gate_noise source_noise source_noise sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5
Lhold          drain_noise   drain_hold    1e9
Vdrain_noise   drain_hold    0             {vdd-1.6}

* ---- Shaper amplifier finger at its current, for noise ---------------------
Vsource_amp    source_amp    0             {vdd}
Vamp           gate_amp      0             dc {vdd-1} ac 1
Xamp drain_amp gate_amp source_amp source_amp sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5
Lhold_amp      drain_amp     drain_amp_hold  1e9
Vdrain_amp     drain_amp_hold  0           {vdd-1.6}

* ---- Reset element: source at the CSA output, drain at the input -----------
Ireset         0             reset_source  10p
Vreset_gate    reset_gate    0             @RESET_GATE@
Vreset_drain   reset_drain   0             @VIRTUAL_GROUND@
Xreset reset_drain reset_gate reset_source reset_source sky130_fd_pr__pfet_g5v0d10v5 w=@RESET_W@ l=@RESET_L@

* ---- Reset element with its source held, for its own shot noise ------------
* The source is set to the level that carries 10 pA, so the channel's noise
* current flows to the drain, which a 0 V source senses.
Vreset_held    reset_held    0             2.4
Vreset_sense   reset_drain_held 0          @VIRTUAL_GROUND@
Hreset_noise   reset_noise   0             Vreset_sense  1
Rreset_noise   reset_noise   0             1e9
Vreset_input   reset_input   0             dc 0 ac 1
Greset_input   reset_drain_held 0          reset_input   0   1e-15
Xreset_held reset_drain_held reset_gate reset_held reset_held sky130_fd_pr__pfet_g5v0d10v5 w=@RESET_W@ l=@RESET_L@

* ---- Hold switches, on and off ---------------------------------------------
Vhold          hold          0             1.6
Vswitch_body   switch_body   0             {vdd}
Vswitch_on     switch_on     0             0
Vswitch_off    switch_off    0             {vdd}
Xwide_on   hold switch_on  hold switch_body sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
Xwide_off  hold switch_off hold switch_body sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
Xsmall_on  hold switch_on  hold switch_body sky130_fd_pr__pfet_g5v0d10v5 w=@SWITCH_W@ l=0.5
Xsmall_off hold switch_off hold switch_body sky130_fd_pr__pfet_g5v0d10v5 w=@SWITCH_W@ l=0.5

* ---- Output sink of a shaper stage -----------------------------------------
* The nfet_m leaf at the output branch's current, its drain at 1 V.
Isink          0             sink_gate     @SINK_CURRENT@
Xsink_mirror sink_gate sink_gate 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
Vsink_drain    sink_drain    0             1.0
Xsink sink_drain sink_gate 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2

* ---- CSA cascode leaf at its branch current --------------------------------
Icascode       0             cascode_gate  @CASCODE_CURRENT@
Xcascode_mirror cascode_gate cascode_gate  0  0  sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
Vcascode_drain cascode_drain 0             1.0
Xcascode cascode_drain cascode_gate 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2

* ---- Output source of a shaper stage ---------------------------------------
* The pfet_m leaf at the output branch's current, its drain 1 V below VDD.
Isource        source_gate   0             @SOURCE_CURRENT@
Vsource_top    source_top    0             {vdd}
Xsource_mirror source_gate source_gate source_top source_top sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2
Vsource_drain  source_drain  0             {vdd-1}
Xsource source_drain source_gate source_top source_top sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* ---- Gate sweep --------------------------------------------------------------
save @m.xsweep.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xsweep.msky130_fd_pr__pfet_g5v0d10v5[gm] @m.xsweep.msky130_fd_pr__pfet_g5v0d10v5[cgg]
dc Vgate_sweep @SWEEP_START@ @SWEEP_STOP@ -0.01
let sweep_id  = @m.xsweep.msky130_fd_pr__pfet_g5v0d10v5[id]
let sweep_gm  = @m.xsweep.msky130_fd_pr__pfet_g5v0d10v5[gm]
let sweep_cgg = @m.xsweep.msky130_fd_pr__pfet_g5v0d10v5[cgg]
wrdata sweep.txt sweep_id sweep_gm sweep_cgg
meas dc gate_found find v-sweep when sweep_id=@IFINGER@
meas dc amp_gate_found find v-sweep when sweep_id=@AMP_IFINGER@
alter Vinput dc = $&gate_found
alter Vamp dc = $&amp_gate_found
save all

* ---- Operating points --------------------------------------------------------
op
let input_id  = abs(@m.xnoise.msky130_fd_pr__pfet_g5v0d10v5[id])
let input_gm  = @m.xnoise.msky130_fd_pr__pfet_g5v0d10v5[gm]
let input_cgg = @m.xnoise.msky130_fd_pr__pfet_g5v0d10v5[cgg]
let input_cgd = abs(@m.xnoise.msky130_fd_pr__pfet_g5v0d10v5[cgd])
let cascode_gm = @m.xcascode.msky130_fd_pr__nfet_g5v0d10v5[gm]
let amp_id    = abs(@m.xamp.msky130_fd_pr__pfet_g5v0d10v5[id])
let amp_gm    = @m.xamp.msky130_fd_pr__pfet_g5v0d10v5[gm]
let amp_cgg   = @m.xamp.msky130_fd_pr__pfet_g5v0d10v5[cgg]
let sink_vdsat = @m.xsink.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
let sink_id    = abs(@m.xsink.msky130_fd_pr__nfet_g5v0d10v5[id])
let source_vdsat = abs(@m.xsource.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
let reset_high_gm  = @m.xreset.msky130_fd_pr__pfet_g5v0d10v5[gm]
let reset_high_gds = @m.xreset.msky130_fd_pr__pfet_g5v0d10v5[gds]
let reset_high_id  = abs(@m.xreset.msky130_fd_pr__pfet_g5v0d10v5[id])
let reset_high_vs  = v(reset_source)
let reset_high_cgg = @m.xreset.msky130_fd_pr__pfet_g5v0d10v5[cgg]
let wide_on   = @m.xwide_on.msky130_fd_pr__pfet_g5v0d10v5[qs] + @m.xwide_on.msky130_fd_pr__pfet_g5v0d10v5[qd]
let wide_off  = @m.xwide_off.msky130_fd_pr__pfet_g5v0d10v5[qs] + @m.xwide_off.msky130_fd_pr__pfet_g5v0d10v5[qd]
let small_on  = @m.xsmall_on.msky130_fd_pr__pfet_g5v0d10v5[qs] + @m.xsmall_on.msky130_fd_pr__pfet_g5v0d10v5[qd]
let small_off = @m.xsmall_off.msky130_fd_pr__pfet_g5v0d10v5[qs] + @m.xsmall_off.msky130_fd_pr__pfet_g5v0d10v5[qd]
let switch_wide_fc  = abs(wide_on - wide_off) * 1e15
let switch_small_fc = abs(small_on - small_off) * 1e15
print input_id input_gm input_cgg input_cgd cascode_gm
print amp_id amp_gm amp_cgg
print sink_vdsat sink_id source_vdsat
print reset_high_gm reset_high_gds reset_high_id reset_high_vs reset_high_cgg
print switch_wide_fc switch_small_fc
alter Vreset_held dc = $&reset_high_vs

alter Ireset dc = 0.7p
op
let reset_low_gm  = @m.xreset.msky130_fd_pr__pfet_g5v0d10v5[gm]
let reset_low_gds = @m.xreset.msky130_fd_pr__pfet_g5v0d10v5[gds]
let reset_low_id  = abs(@m.xreset.msky130_fd_pr__pfet_g5v0d10v5[id])
let reset_low_vs  = v(reset_source)
print reset_low_gm reset_low_gds reset_low_id reset_low_vs

* ---- Reset element's shot noise at 10 pA ----------------------------------------
alter Ireset dc = 10p
op
let reset_held_id = abs(i(Vreset_sense))
print reset_held_id
set held_current = $&reset_held_id
noise v(reset_noise) Vreset_input lin 2 10 100
setplot previous
let reset_share = mean(onoise_spectrum^2) / (2 * 1.602176634e-19 * $held_current)
echo "reset_share = $&reset_share"
setplot const

* ---- Input noise ---------------------------------------------------------------
noise v(drain_noise) Vinput dec 10 1 10meg
setplot previous
wrdata noise.txt inoise_spectrum
noise v(drain_amp) Vamp dec 10 1 10meg
setplot previous
wrdata amp_noise.txt inoise_spectrum
echo "deck_end = 1"
.endc
.end
