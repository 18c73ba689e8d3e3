* ============================================================================
* tune_circuit.inc    cell, loop and stimuli of the frequency benches
* ============================================================================
* The deck that includes this gives vdd, code (the IDAC word, 0 to 63), the
* loop subcircuit and iref. en rises at 2 ns and stays high.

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

* Code bits, each at vdd or 0
Vc0   code0 0 {vdd * (floor(code / 1)  - 2 * floor(code / 2))}
Vc1   code1 0 {vdd * (floor(code / 2)  - 2 * floor(code / 4))}
Vc2   code2 0 {vdd * (floor(code / 4)  - 2 * floor(code / 8))}
Vc3   code3 0 {vdd * (floor(code / 8)  - 2 * floor(code / 16))}
Vc4   code4 0 {vdd * (floor(code / 16) - 2 * floor(code / 32))}
Vc5   code5 0 {vdd * (floor(code / 32) - 2 * floor(code / 64))}
