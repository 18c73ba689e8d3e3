* speed_flat.spice    a ring that never starts, tx held low, written here
.subckt pill_uplink vdd vss en code0 code1 code2 code3 code4 code5 iref tx fb
Vtx  tx   vss 0
Rref iref vss 1k
.ends pill_uplink
