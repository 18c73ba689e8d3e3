* plateau_garbled.spice    an IDAC source that ngspice cannot read, written here
* The IDAC sinks 40 uA (1 + 0.1 (V - 0.6)) tanh(V / 0.08), which has a knee,
* from a node fed from the supply through 20 kohm.
.subckt pill_ring vdd vss en fb tx pbias
Rdiode vdd pbias 20k
Rtx    tx  vss 1meg
.ends pill_ring
.subckt pill_idac vdd vss iref c0 c1 c2 c3 c4 c5 iout
Rref iref vss 1k
Bdac iout vss I = 40u * (1 +
.ends pill_idac
