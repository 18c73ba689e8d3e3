* ============================================================================
* tune.inc    body of the tune decks: frequency at code 0 and code 63
* ============================================================================
* The deck that includes this sets pass_from and pass_to. Pass 0 runs
* code 0 and prints f_low_mhz, pass 1 runs code 63 and prints f_high_mhz.

.control
set codes = ( 0 63 )
set names = ( f_low_mhz f_high_mhz )
.endc

.include frequency.inc
