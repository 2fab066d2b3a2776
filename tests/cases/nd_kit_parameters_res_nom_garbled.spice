* ----------------------------------------------------------------------------
* nd_kit_parameters_res_nom_garbled.spice   sheet with no corner term
* ----------------------------------------------------------------------------
* The sheet written as a plain number, a form that sizing::kit::nd_sheet
* does not read.

.param sw_rdn = 110.0
