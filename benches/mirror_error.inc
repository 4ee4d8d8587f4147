* ----------------------------------------------------------------------
* mirror_error.inc  worst bias output error against its design value
* ----------------------------------------------------------------------

* each output's error in percent, either sign
let error_ldo  = 100*abs(current_ldo/design_ldo - 1)
let error_core = 100*abs(current_core/design_core - 1)
let error_cml  = 100*abs(current_cml/design_cml - 1)
let current_error_pct = max(error_ldo, max(error_core, error_cml))
