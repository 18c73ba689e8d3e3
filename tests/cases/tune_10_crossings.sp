* tune_10_crossings: 1 GHz that stops after 10 rising crossings, one short of two periods after the 8 settling ones of code 63
Btx tx 0 v = time < 9.5n ? {vdd/2} * (1 + tanh(20 * sin(6.283185307e9 * (time - 0.25n)))) : 0
