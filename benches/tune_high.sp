* tune_high: carrier frequency at the highest IDAC code
* ============================================================================
* tune_high.sp    carrier frequency at code 63 alone
* ============================================================================

.param pass_from=1 pass_to=1
.include tune.inc

.end
