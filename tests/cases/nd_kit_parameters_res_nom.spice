* ----------------------------------------------------------------------------
* nd_kit_parameters_res_nom.spice   made-up n-diffusion sheet for nokit
* ----------------------------------------------------------------------------
* A sheet of 100 ohm a square plus one corner step of 10, in the kit's form.

.param sw_rdn = {100.0+corner_factor*10.0} + process_mc_factor*MC_PR_SWITCH*GAUSS(0,0.025,1)
