* tune_13_crossings: 1 GHz that stops after 13 rising crossings, two periods after the 10 settling ones of code 0
Btx tx 0 v = time < 12.5n ? {vdd/2} * (1 + tanh(20 * sin(6.283185307e9 * (time - 0.25n)))) : 0
