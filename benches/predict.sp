* predict: carrier frequency at five codes, against the sizing model
* ============================================================================
* predict.sp    frequency at codes 0, 16, 32, 48 and 63
* ============================================================================

.param pass_from=0 pass_to=4

.control
set codes = ( 0 16 32 48 63 )
set names = ( f_code0_mhz f_code16_mhz f_code32_mhz f_code48_mhz f_code63_mhz )
.endc

.include frequency.inc

.end
