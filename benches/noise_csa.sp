noise_csa: ENC of the CSA through an ideal CR-RC of 3.6 us
* ----------------------------------------------------------------------------
* noise_csa.sp   ENC of the CSA through an ideal CR-RC of 3.6 us
* ----------------------------------------------------------------------------
* Until the shaper lands, its first stage is an ideal amplifier holding PZ
* at the 1.6 V reference, with the sizing report's C_s and a noiseless R_s,
* followed by an ideal RC, so the weighting is CR-RC with equal time
* constants of 3.6 us. Every element below but the CSA is a bench element.
* The .noise output from 1 Hz to 100 MHz is divided by the peak per
* electron of a 6 keV charge in a transient of the same deck.

* ---- Supplies and references ---------------------------------------------------
* The bias references draw from their own supply, so VDD carries the CSA alone.
Vvdd           vdd           0             {vdd}
Vbias          vdd_bias      0             {vdd}
Vref           vref          0             1.6
Vreset         vreset        0             1.8

* ---- Bias references --------------------------------------------------------------
* Leaf-sized diodes fed by ideal currents stand for the bias block. The sink
* reference is one stack of eight nfet_m leaves, an eighth of a side. A 100 nF
* bench capacitor on each line keeps their noise out of the shaper's band.
Xtail_ref      bias_tail     bias_tail     vdd_bias  vdd_bias  sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2
Itail_ref      bias_tail     0             2u
Ctail_ref      bias_tail     vdd_bias      100n
Xsink_1        bias_sink     bias_sink     sink_1    0         sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
Xsink_2        sink_1        bias_sink     sink_2    0         sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
Xsink_3        sink_2        bias_sink     sink_3    0         sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
Xsink_4        sink_3        bias_sink     sink_4    0         sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
Xsink_5        sink_4        bias_sink     sink_5    0         sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
Xsink_6        sink_5        bias_sink     sink_6    0         sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
Xsink_7        sink_6        bias_sink     sink_7    0         sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
Xsink_8        sink_7        bias_sink     0         0         sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
Isink_ref      vdd_bias      bias_sink     2.875u
Csink_ref      bias_sink     0             100n
Xcascode_top   bias_cascode  bias_cascode  cascode_mid 0       sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
Xcascode_bot   cascode_mid   cascode_mid   0         0         sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
Icascode_ref   vdd_bias      bias_cascode  1u
Ccascode_ref   bias_cascode  0             100n

* ---- Detector ----------------------------------------------------------------------
* A reverse-biased diode carrying ileak gives its shot noise 2qI. Its
* saturation current is held over temperature (xti = 0, eg = 0).
Cdetector      in            0             350f
.model detector d is={ileak} n=1 cj0=0 xti=0 eg=0
Ddetector      0             in            detector

* ---- Reset element's missing shot noise ---------------------------------------
* The kit's reset element gives 0.097 of 2qI at 10 pA at tt (sizing report,
* section 7). Two reverse-biased diodes, one into IN and one out of it, add
* the rest with no net DC current.
.param reset_share = 0.097
.model reset_noise d is={(1 - reset_share) * ileak / 2} n=1 cj0=0 xti=0 eg=0
Dreset_sink    0             in            reset_noise
Dreset_source  in            vdd_bias      reset_noise

* ---- Shaper's first stage, ideal ----------------------------------------------
Efirst         first         vref          vref      pz        1e6
Cfirst         pz            first         249f
Rfirst         pz            first         14.46meg  noisy=0

* ---- RC of 3.6 us, ideal --------------------------------------------------------
Eweight        weight_in     0             first     0         1
Rweight        weight_in     shaped        3.6meg    noisy=0
Cweight        shaped        0             1p

* ---- Charge of 6 keV --------------------------------------------------------------
* 1657.5 electrons: 0.24141 uA for 1.1 ns, out of IN.
Iinject        in            0             dc 0 ac 1 pulse(0 0.24141u 1u 0.1n 0.1n 1n 1)

Xcsa vdd 0 in out pz vref vreset bias_tail bias_sink bias_cascode csa

.nodeset v(in)=1.6 v(out)=2.4 v(pz)=1.6 v(first)=1.59

.control
set num_threads=1
set sqrnoise
noise v(shaped) Iinject dec 20 1 100meg 1000
setplot noise2
print all > noise_totals.txt
tran 2n 12u 0 5n
meas tran baseline find v(shaped) at=0.9u
meas tran top min v(shaped) from=1u to=12u
meas tran top_time min_at v(shaped) from=1u to=12u
let per_electron = (baseline - top) / 1657.46
* A shaped output that has not turned by the window's end has no peak, and
* its figure must fail rather than read as a gain.
if top_time > 11.9e-6
  let per_electron = 0
end
echo "per_electron_v = $&per_electron"
.endc
.end
