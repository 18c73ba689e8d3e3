* predict_bits: 500 MHz plus 5 MHz a code step, the code read back from the six bit sources
Btx tx 0 v = {vdd/2} * (1 + sin(6.283185307e6 * (500 + 5 * (v(code0) + 2 * v(code1) + 4 * v(code2) + 8 * v(code3) + 16 * v(code4) + 32 * v(code5)) / {vdd}) * (time - 0.25n)))
