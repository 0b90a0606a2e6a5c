* ============================================================================
* line_params.spice   Provisional line counts, replaced by the fit output
* ============================================================================

.param lin_beta_main = 46
.param lin_a_main    = 26
.param lin_cold_fp   = 4
.param lin_cold_fv   = 4
.param lin_hot_fp    = 22
.param lin_hot_fv    = 24
.param lin_cmp_p     = 18
.param lin_cmp_v     = 20
