* tune_square: 500 MHz at code 0 and 1000 MHz at any other code
Vtx tx 0 pulse(0 {vdd} 0.25n 20p 20p {code > 0.5 ? 0.48n : 0.98n} {code > 0.5 ? 1n : 2n})
