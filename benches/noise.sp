noise: ENC of the channel through an ideal CR-RC of 3.6 us
* ----------------------------------------------------------------------------
* noise.sp   ENC of the channel through an ideal CR-RC of 3.6 us
* ----------------------------------------------------------------------------
* Until the shaper lands, the channel's OUT is the CSA's pole-zero port,
* and the shaper's first stage is an ideal amplifier holding it at 1.6 V,
* with the sizing report's C_s and a noiseless R_s, followed by an ideal
* RC, so the weighting is CR-RC with equal time constants of 3.6 us. Every element below but the channel is a bench
* element.
* The .noise output from 1 Hz to 100 MHz is divided by the peak per
* electron of a 6 keV charge in a transient of the same deck.

* ---- Supplies and held inputs ------------------------------------------------------
* The reset element's noise diodes return to a supply of their own, so VDD
* carries the channel alone. PD is held low and PT at 0, which nothing in
* the channel reads yet. Vground is the shaper's virtual ground.
Vvdd           vdd           0             {vdd}
Vdiode         vdd_diode     0             {vdd}
Vground        ground        0             1.6
Vpd            pd            0             0
Vpt0           pt0           0             0
Vpt1           pt1           0             0
Vpt2           pt2           0             0
Vpt3           pt3           0             0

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
Dreset_source  in            vdd_diode     reset_noise

* ---- Shaper's first stage, ideal ----------------------------------------------
Efirst         first         ground        ground    out       1e6
Cfirst         out           first         249f
Rfirst         out           first         14.46meg  noisy=0

* ---- RC of 3.6 us, ideal --------------------------------------------------------
Eweight        weight_in     0             first     0         1
Rweight        weight_in     shaped        3.6meg    noisy=0
Cweight        shaped        0             1p

* ---- Charge of 6 keV --------------------------------------------------------------
* 1657.5 electrons: 0.24141 uA for 1.1 ns, out of IN.
Iinject        in            0             dc 0 ac 1 pulse(0 0.24141u 1u 0.1n 0.1n 1n 1)

Xdut vdd 0 in out pd pt0 pt1 pt2 pt3 sdd_channel

.nodeset v(in)=1.6 v(out)=1.6 v(first)=1.59 v(xdut.csa_out)=2.4
+ v(xdut.vref)=1.6 v(xdut.vreset)=1.8 v(xdut.xbias.vbp)=2.1 v(xdut.xbias.vbp_q)=2.1
+ v(xdut.xbias.vbn)=0.83 v(xdut.xbias.start)=0 v(xdut.xbias.hold)=3.3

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
