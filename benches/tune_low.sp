* tune_low: carrier frequency at the lowest IDAC code
* ============================================================================
* tune_low.sp    carrier frequency at code 0 alone
* ============================================================================

.param pass_from=0 pass_to=0
.include tune.inc

.end
