* study_tune_samples: two mismatched parts of tune_high, written here
* netlist: schematic
* figures: f_high_mhz
* samples: 2
*
* The body is benches/tune.inc at code 63 alone, as the tune_high bench
* of the sign-off runs it.

.include header.spice
.include cells.spice

.param pass_from=1 pass_to=1
.include ../../benches/tune.inc

.end
