* ----------------------------------------------------------------------------
* nd_kit_models_resistors.spice   made-up n-diffusion model for nokit
* ----------------------------------------------------------------------------
* Only the lines that sizing::kit::nd_sheet reads, in the kit's form, with
* made-up values: a widening of nfom_dw, 0.02 um, at the typical corner.

.param
+ nfom_dw = 0.02u
+ pfom_dw = 0.01u

.model rndiff r tc1 = {tc1rsn} tc2 = {tc2rsn} rsh = {sw_rdn} dw = {"-sw_activecd-nfom_dw/2"} tref = 30
