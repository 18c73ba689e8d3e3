* tune_high: code 63 pass of the tune bench, run as a study
* ============================================================================
* tune_high.sp    tune bench body at code 63 on the schematic
* ============================================================================
* netlist: schematic
* figures: f_high_mhz
*
* The deck includes the tune_high bench itself, so that a study at a
* corner can be held to `signoff sim` of that bench at the same corner.

.include header.spice
.include cells.spice

.include ../benches/tune_high.sp

.end
