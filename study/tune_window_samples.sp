* tune_window_samples: windows of the code 63 pass on mismatched parts
* ============================================================================
* tune_window_samples.sp    the window study on the parts of tune_high
* ============================================================================
* netlist: extracted
* figures: f_long_mhz f_short_mhz short_pct
* samples: 20
*
* The parts are those that the sign-off runs for tune_high_mismatch, at
* the corner's supply only (study/tune_window.inc).

.include header.spice
.include cells.spice
.include loop.inc
.include design.inc

.param lowbat=0
.include tune_window.inc

.end
