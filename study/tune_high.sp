* tune_high: code 63 pass of the tune bench, run as a study
* ============================================================================
* tune_high.sp    tune bench body at code 63 on the schematic
* ============================================================================
* netlist: schematic
* figures: f_high_mhz
*
* The body is benches/tune.inc itself, so that a study at a corner can be
* held to `signoff sim` of the tune_high bench at the same corner.

.include header.spice
.include cells.spice

.param pass_from=1 pass_to=1
.include ../benches/tune.inc

.end
