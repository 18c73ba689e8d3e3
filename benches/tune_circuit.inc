* ============================================================================
* tune_circuit.inc    cell, loop and stimuli of the tune bench
* ============================================================================
* The deck that includes this gives vdd and code (0 for code 0, 1 for code
* 63), the loop subcircuit and iref. en rises at 2 ns and stays high.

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
Vc0   code0 0 {vdd*code}
Vc1   code1 0 {vdd*code}
Vc2   code2 0 {vdd*code}
Vc3   code3 0 {vdd*code}
Vc4   code4 0 {vdd*code}
Vc5   code5 0 {vdd*code}
