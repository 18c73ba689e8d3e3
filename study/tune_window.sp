* tune_window: windows of the code 63 pass, long against short
* ============================================================================
* tune_window.sp    f(code 63) over crossings 11 to 31 and 9 to 14
* ============================================================================
* netlist: extracted
* figures: f_long_mhz f_short_mhz short_pct f_long_lowbat_mhz f_short_lowbat_mhz short_lowbat_pct
*
* The code 63 pass of the tune bench runs to 70 ns at the corner's supply
* and then at 1.05 V, as the lowbat rows run it (study/tune_window.inc).

.include header.spice
.include cells.spice
.include loop.inc
.include design.inc

.param lowbat=1
.include tune_window.inc

.end
