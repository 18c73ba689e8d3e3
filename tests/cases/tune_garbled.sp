* tune_garbled: a tx source that ngspice cannot read
Vtx tx 0 pulse(0 {vdd} 0.25n 20p 20p {0.48n
