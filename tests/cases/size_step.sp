* size_step: two adjacent codes at one corner, on the schematic
* ============================================================================
* size_step.sp    frequency at the codes LOW and HIGH, set by the test
* ============================================================================
* netlist: schematic
* figures: f_low_mhz f_high_mhz

.include header.spice
.include cells.spice

.param pass_from=0 pass_to=1

.control
set codes = ( LOW HIGH )
set names = ( f_low_mhz f_high_mhz )
.endc

.include BENCHES/frequency.inc

.end
