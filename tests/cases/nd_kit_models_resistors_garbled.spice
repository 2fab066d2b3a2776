* ----------------------------------------------------------------------------
* nd_kit_models_resistors_garbled.spice   rndiff with a width term of another form
* ----------------------------------------------------------------------------
* The made-up model of nd_kit_models_resistors.spice with dw written as a
* plain number, a form that sizing::kit::nd_sheet does not read.

.param
+ nfom_dw = 0.02u

.model rndiff r tc1 = {tc1rsn} tc2 = {tc2rsn} rsh = {sw_rdn} dw = -0.01u tref = 30
