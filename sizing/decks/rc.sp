rc: resistors and capacitor over temperature at one R and C corner
* ----------------------------------------------------------------------------
* rc.sp   resistors and capacitor over temperature at one corner
* ----------------------------------------------------------------------------
* The sizing script fills each placeholder and runs the deck in its own folder.

@LIBRARY@
.options gmin=1e-15

Vxhigh_short   xhigh_short   0             0.1
Xxhigh_short   xhigh_short   0  0 sky130_fd_pr__res_xhigh_po_0p35 l=@SEGMENT_SHORT@
Vxhigh_long    xhigh_long    0             0.1
Xxhigh_long    xhigh_long    0  0 sky130_fd_pr__res_xhigh_po_0p35 l=@SEGMENT_LONG@
Viso           iso           0             0.1
* The iso_pw's current is read on its low side, where ngspice reports it,
* and its deep n-well sits at 3.3 V.
Viso_sense     iso_low       0             0
Viso_well      iso_well      0             3.3
Xiso           iso           iso_low  iso_well sky130_fd_pr__res_iso_pw l=@ISO_L@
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
  let iso_r       = 0.1 / abs(i(Viso_sense))
  echo "xhigh_short@$t = $&xhigh_short"
  echo "xhigh_long@$t = $&xhigh_long"
  echo "iso@$t = $&iso_r"
  ac lin 1 1k 1k
  let mim_small_c = abs(imag(i(Vmim_small))) / (2 * pi * 1000)
  let mim_large_c = abs(imag(i(Vmim_large))) / (2 * pi * 1000)
  echo "mim_small@$t = $&mim_small_c"
  echo "mim_large@$t = $&mim_large_c"
end
echo "deck_end = 1"
.endc
.end
