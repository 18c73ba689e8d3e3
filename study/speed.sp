* speed: carrier at code 63 for timing one netlist against another
* ============================================================================
* speed.sp    fixed code 63 transient timed by study/speed.tcl
* ============================================================================
* The stimulus, the tran 100p 70n and the window of crossings 11 to 31 are
* those of the code 63 pass of the tune bench at 66802c0. They are kept
* fixed so that two netlists are timed on the same deck. iref comes from
* the current design.inc, not from that commit. A ring that stops fails the
* measure and so the run.

.include header.spice
.include cells.spice
.include loop.inc
.include design.inc

.options klu
.csparam vhalf={vdd/2}

* ----------------------------------------------------------------------------
* Cell and loop
* ----------------------------------------------------------------------------
Xdut  vdd vss en code0 code1 code2 code3 code4 code5 iref tx fb pill_uplink
Xloop tx fb vss loop

* ----------------------------------------------------------------------------
* Supplies and stimuli
* ----------------------------------------------------------------------------
Vdd   vdd   0 {vdd}
Vss   vss   0 0
Iref  vdd   iref {iref}
Ven   en    0 pwl(0 0 2n 0 2.1n {vdd})
Vc0   code0 0 {vdd}
Vc1   code1 0 {vdd}
Vc2   code2 0 {vdd}
Vc3   code3 0 {vdd}
Vc4   code4 0 {vdd}
Vc5   code5 0 {vdd}

* ----------------------------------------------------------------------------
* Frequency and run time
* ----------------------------------------------------------------------------
.control
save v(tx)
tran 100p 70n
meas tran window trig v(tx) val=$&vhalf rise=11 targ v(tx) val=$&vhalf rise=31
let f_mhz = 20 / window / 1e6
echo "f_mhz = $&f_mhz"
rusage all
.endc

.end
