rc: resistors and capacitor over temperature at one corner
* ----------------------------------------------------------------------------
* rc.sp   resistors and capacitor over temperature at one corner
* ----------------------------------------------------------------------------
* The sizing script fills each placeholder and runs the deck in its own folder.

@LIBRARY@
.options gmin=1e-15

* ---- xhigh_po segments of two lengths --------------------------------------
Vxhigh_short   xhigh_short   0             0.1
Xxhigh_short   xhigh_short   0  0 sky130_fd_pr__res_xhigh_po_0p35 l=@SEGMENT_SHORT@
Vxhigh_long    xhigh_long    0             0.1
Xxhigh_long    xhigh_long    0  0 sky130_fd_pr__res_xhigh_po_0p35 l=@SEGMENT_LONG@

* ---- xhigh_po segment of the shaper, its capacitance to substrate ------------
Vxhigh_cap     xhigh_cap     0             dc 1.6 ac 1
Xxhigh_cap     xhigh_cap     xhigh_cap  0  sky130_fd_pr__res_xhigh_po_0p35 l=@XHIGH_L@

* ---- n-diffusion segment: resistance, and junction at two biases ------------
* Both ends of the second copy sit on one AC source, so its current is that
* of the junction alone. The low bias lies below any swing of the shaper.
Vnd            nd_high       nd_low        0.1
Vnd_bias       nd_low        0             @BIAS_HIGH@
Xnd            nd_high       nd_low  0  sky130_fd_pr__res_generic_nd w=@ND_W@ l=@ND_L@
Vnd_junction   nd_junction   0             dc @BIAS_HIGH@ ac 1
Xnd_junction   nd_junction   nd_junction 0  sky130_fd_pr__res_generic_nd w=@ND_W@ l=@ND_L@

* ---- MIM plates of two sizes -----------------------------------------------
Vmim_small     mim_small     0             dc 0 ac 1
Xmim_small     mim_small     0  sky130_fd_pr__cap_mim_m3_1 w=@MIM_SMALL@ l=@MIM_SMALL@
Vmim_large     mim_large     0             dc 0 ac 1
Xmim_large     mim_large     0  sky130_fd_pr__cap_mim_m3_1 w=@MIM_LARGE@ l=@MIM_LARGE@

.control
set num_threads=1
foreach t @TEMPERATURES@
  set temp = $t
  op
  let xhigh_short = 0.1 / abs(i(Vxhigh_short))
  let xhigh_long  = 0.1 / abs(i(Vxhigh_long))
  let nd_r        = 0.1 / abs(i(Vnd))
  echo "xhigh_short@$t = $&xhigh_short"
  echo "xhigh_long@$t = $&xhigh_long"
  echo "nd@$t = $&nd_r"
  ac lin 1 1k 1k
  let mim_small_c = abs(imag(i(Vmim_small))) / (2 * pi * 1000)
  let mim_large_c = abs(imag(i(Vmim_large))) / (2 * pi * 1000)
  let junction_high = abs(imag(i(Vnd_junction))) / (2 * pi * 1000)
  let xhigh_c = abs(imag(i(Vxhigh_cap))) / (2 * pi * 1000)
  echo "xhigh_c@$t = $&xhigh_c"
  echo "mim_small@$t = $&mim_small_c"
  echo "mim_large@$t = $&mim_large_c"
  echo "nd_junction_high@$t = $&junction_high"
  alter Vnd_junction dc = @BIAS_LOW@
  ac lin 1 1k 1k
  let junction_low = abs(imag(i(Vnd_junction))) / (2 * pi * 1000)
  echo "nd_junction_low@$t = $&junction_low"
  alter Vnd_junction dc = @BIAS_HIGH@
end
echo "deck_end = 1"
.endc
.end
