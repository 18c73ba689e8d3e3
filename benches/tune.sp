* tune: carrier frequency at the lowest and highest IDAC code
* ============================================================================
* tune.sp    carrier frequency at code 0 and code 63
* ============================================================================

.param pass_from=0 pass_to=1
.include tune.inc

.end
