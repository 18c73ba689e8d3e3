* study_tune_samples: two mismatched parts of tune_high, written here
* netlist: schematic
* figures: f_high_mhz
* samples: 2
*
* The deck includes the tune_high bench of the sign-off itself.

.include header.spice
.include cells.spice

.include ../../benches/tune_high.sp

.end
