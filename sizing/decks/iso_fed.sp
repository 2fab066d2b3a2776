iso_fed: res_iso_pw fed by a current source
* ----------------------------------------------------------------------------
* iso_fed.sp   res_iso_pw fed by a current source
* ----------------------------------------------------------------------------
* A kept case, not a figure of the design. The operating point of this
* circuit never ends in ngspice, so the deck starts a transient from zero
* instead and prints how far it got. ngspice exits non-zero when the
* transient aborts; the sizing script allows that for this run alone.

@LIBRARY@
.options gmin=1e-15

Ifeed          0             fed           1u
Vwell          well          0             3.3
Xfed           fed           0  well  sky130_fd_pr__res_iso_pw w=2.65 l=@ISO_L@

.control
set num_threads=1
tran 10n 1u uic
let fed_points = length(time)
let fed_end    = time[length(time) - 1]
echo "fed_points = $&fed_points"
echo "fed_end = $&fed_end"
echo "deck_end = 1"
.endc
.end
