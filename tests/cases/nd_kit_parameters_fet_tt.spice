* ----------------------------------------------------------------------------
* nd_kit_parameters_fet_tt.spice   made-up active width for nokit
* ----------------------------------------------------------------------------
* An active width of 10 nm more at corner_factor = 1, in the kit's form.

.param sw_activecd = {0.0+corner_factor*1e-08} + process_mc_factor*MC_PR_SWITCH*AGAUSS(0,5e-09,1)
