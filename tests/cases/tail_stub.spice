* tail_stub.spice    ring nodes of a 1 GHz ring with the tail drain given, written here
* n1 falls through vdd/2 at 0.1 ns and n2 rises through it at 0.3 ns of
* every period. The tail drain sits at tail_early before 17.5 ns and at
* tail_late after, inside those edges, and at 0.9 V outside them.
.param tail_early=1.05 tail_late=1.10
.subckt pill_ring vdd vss en fb tx pbias
Vtx  tx  vss pulse(0 1.2 0.5n 50p 50p 0.45n 1n)
Rfb  fb  vss 1meg
Vn1  n1  vss pulse(1.2 0 0.05n 0.1n 0.1n 0.4n 1n)
Vn2  n2  vss pulse(0 1.2 0.25n 0.1n 0.1n 0.4n 1n)
Btl  tail vss V = (time * 1e9 - floor(time * 1e9) < 0.4) ? (time < 17.5n ? {tail_early} : {tail_late}) : 0.9
Vpb  pbias vss 0.6
.ends pill_ring
.subckt pill_idac vdd vss iref c0 c1 c2 c3 c4 c5 iout
Rref iref vss 1k
.ends pill_idac
