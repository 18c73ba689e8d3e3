* tune_11_crossings: 1 GHz that stops after 11 rising crossings, two periods after the 8 settling ones of code 63
Btx tx 0 v = time < 10.5n ? {vdd/2} * (1 + tanh(20 * sin(6.283185307e9 * (time - 0.25n)))) : 0
