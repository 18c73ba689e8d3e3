* ring_fit: schematic ring at the codes that fit the sizing model
* ============================================================================
* ring_fit.sp    frequency at codes 0, 32 and 63 on the schematic
* ============================================================================
* netlist: schematic
* figures: f_code0_mhz f_code32_mhz f_code63_mhz
*
* brelo size ro fits each corner's edge and tail coefficients to these
* runs of the committed design point. The frequency body is the predict
* bench's.

.include header.spice
.include cells.spice

.param pass_from=0 pass_to=2

.control
set codes = ( 0 32 63 )
set names = ( f_code0_mhz f_code32_mhz f_code63_mhz )
.endc

.include ../benches/frequency.inc

.end
