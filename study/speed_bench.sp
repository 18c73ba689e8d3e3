* speed_bench: code 63 pass of the tune bench, timed by study/speed.tcl
* ============================================================================
* speed_bench.sp    the tune_high bench with ngspice's resource report
* ============================================================================
* The deck includes the tune_high bench itself, so that its transient is
* timed as the sign-off runs it at ss_cold. The second control block runs
* after the bench's own.

.include header.spice
.include cells.spice

.include ../benches/tune_high.sp

.control
rusage all
.endc

.end
